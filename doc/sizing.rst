.. written by python -m fastcarrysizer.optimise --report from the run size at commit d244fda

Sizing of fa_slice
==================

The loop ran differential evolution over the 14 group widths of fa_slice with seed 1, popsize 1 and 3 generations, benching every candidate at tt. The run took 54 minutes.

====================  =====
Count                 Value
====================  =====
evaluations           56
distinct candidates   56
passed                11
failed                45
taken from the cache  0
====================  =====

The starting candidate is the committed sizing before the run.

=========  ======  ============  ========  ==========  ==========  ===========  ============
Candidate  J       t_worst (ps)  skew (%)  spread (%)  area (um2)  energy (fJ)  key
=========  ======  ============  ========  ==========  ==========  ===========  ============
start      602.91  308.6         -15.31    80.08       80.87       44.61        3a6752007186
best       602.91  308.6         -15.31    80.08       80.87       44.61        3a6752007186
=========  ======  ============  ========  ==========  ==========  ===========  ============

Group widths of the best candidate and of the start, width per finger times fingers, in um.

=====  ========  ========
Group  Start     Best
=====  ========  ========
ni     0.42 x 1  0.42 x 1
pi     0.64 x 1  0.64 x 1
nx     0.42 x 1  0.42 x 1
pr     0.30 x 1  0.30 x 1
nk     0.42 x 1  0.42 x 1
pk     0.64 x 1  0.64 x 1
nt     0.42 x 1  0.42 x 1
pt     0.64 x 1  0.64 x 1
ns     0.74 x 1  0.74 x 1
ps     1.12 x 1  1.12 x 1
nc     0.74 x 1  0.74 x 1
pc     1.12 x 1  1.12 x 1
no     0.74 x 1  0.74 x 1
po     1.12 x 1  1.12 x 1
=====  ========  ========

Median seconds of a candidate evaluated in this run, by step, over those that passed.

========  =======
Step      Seconds
========  =======
netlist   0
layout    147
gate      22
extract   3
bench_tt  233
total     387
========  =======
