.. written by python -m fastcarrysizer.optimise --report from the run yield at commit 760bb58

Sizing of fa_slice
==================

The loop ran differential evolution over the widths per finger of the 14 groups of fa_slice under the finger plan one_finger, with seed 1, popsize 1 and 3 generations, benching every candidate at tt. The run took 39 minutes.

====================  =====
Count                 Value
====================  =====
evaluations           56
distinct candidates   56
reached the bench     56
passed                28
failed                28
taken from the cache  0
====================  =====

The report that this one replaces, of the run size at d244fda, counted 11 passed of 56 evaluations.

Failed candidates by step and reason, with places and figures left out.

==========  ====================================================================================================================================
Candidates  Reason
==========  ====================================================================================================================================
7           bench_tt: bench at tt: A, B and CI did not align within 1 ps after 4 passes: 001 N ps
6           bench_tt: bench at tt: mirror_p011: CO moved N mV in the last 161 ps of the step, more than 1% of VDD, so it has not settled
4           bench_tt: bench at tt: A, B and CI did not align within 1 ps after 4 passes: 001 N ps, mirror_001 N ps
2           bench_tt: bench at tt: ci_fall_ab01: CO moved N mV in the last 161 ps of the step, more than 1% of VDD, so it has not settled
2           bench_tt: bench at tt: mirror_ci_rise_ab01: CO moved N mV in the last 161 ps of the step, more than 1% of VDD, so it has not settled
2           bench_tt: bench at tt: p010: CO moved N mV in the last 161 ps of the step, more than 1% of VDD, so it has not settled
2           bench_tt: bench at tt: p011: CO moved N mV in the last 161 ps of the step, more than 1% of VDD, so it has not settled
1           bench_tt: bench at tt: mirror_p010: CO moved N mV in the last 161 ps of the step, more than 1% of VDD, so it has not settled
1           bench_tt: bench at tt: mirror_p101: CO moved N mV in the last 161 ps of the step, more than 1% of VDD, so it has not settled
1           bench_tt: bench at tt: p101: CO moved N mV in the last 161 ps of the step, more than 1% of VDD, so it has not settled
==========  ====================================================================================================================================

The starting candidate is the committed sizing before the run.

=========  ======  ============  ========  ==========  ==========  ===========  ============
Candidate  J       t_worst (ps)  skew (%)  spread (%)  area (um2)  energy (fJ)  key
=========  ======  ============  ========  ==========  ==========  ===========  ============
start      638.07  317.7         -15.78    77.18       80.87       46.83        86b6ba96df6d
best       568.33  312.7         10.29     57.96       80.87       48.61        d3e3a037acb2
=========  ======  ============  ========  ==========  ==========  ===========  ============

Group widths of the best candidate and of the start, width per finger times fingers, in um.

=====  ========  ========
Group  Start     Best
=====  ========  ========
ni     0.42 x 1  0.62 x 1
pi     0.64 x 1  1.25 x 1
nx     0.42 x 1  0.52 x 1
pr     0.30 x 1  0.38 x 1
nk     0.42 x 1  0.78 x 1
pk     0.64 x 1  0.92 x 1
nt     0.42 x 1  0.63 x 1
pt     0.64 x 1  0.69 x 1
ns     0.74 x 1  0.44 x 1
ps     1.12 x 1  0.58 x 1
nc     0.74 x 1  0.52 x 1
pc     1.12 x 1  1.25 x 1
no     0.74 x 1  0.53 x 1
po     1.12 x 1  0.93 x 1
=====  ========  ========

Median seconds of a candidate evaluated in this run, by step, over those that passed.

========  =======
Step      Seconds
========  =======
netlist   0
layout    4
gate      29
extract   3
bench_tt  240
total     287
========  =======
