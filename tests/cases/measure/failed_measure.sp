rc step whose output never reaches the measured level
vin in 0 pwl(0 0 100p 1)
r1 in out 1k
c1 out 0 100f
.tran 1p 2n
.meas tran out_rise when v(out)=2 rise=1
.meas tran out_end find v(out) at=1.9n
.end
