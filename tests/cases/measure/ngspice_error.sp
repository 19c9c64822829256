instance of a subcircuit that is not defined
vin in 0 1
xmissing in out nosuchcell
r1 out 0 1k
.tran 1p 1n
.meas tran out_end find v(out) at=0.9n
.end
