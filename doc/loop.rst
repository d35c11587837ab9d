.. =============================================================================
.. loop.rst   Loop gain and coarse codes at the sign-off corners
.. =============================================================================

=====================
Fatrill Loop Figures
=====================

1. Loop Gain
============

The loop is type I with a lead-lag filter. Each detector half switches
15 uA into R1 = 82 kohm per side, with a PMOS source carrying 10.7 uA of the
mean current into each filter node, and R2 = 1.2 kohm per side in series with
a floating C1 of 8.3 pF (two 4.15 pF units in antiparallel). The amplifier
has 6.2 kohm loads. The VCO's control pair runs 40 uA branches over a 21 kohm
degeneration into w=12 l=0.2 PMOS mirrors and short diodes.

The figures below come from ``signoff sim signoff/fatrill.toml loop_ac
pd_curve amp_ac --corner C`` at commit 3b4d547 and ``vco_free`` at commit
7d0374f (no cell that ``vco_free`` simulates changed between them), on the
schematic, each block biased by the macro's ``bias`` cell. ``loop_ac`` forms
the loop gain from an AC run of the filter, the amplifier and the VCO's
control path in series, with the simulated detector gain and tuning gain and
the XOR's 208 ps averaging delay.

=========================================  ========  ========  ========
Figure                                     tt        ss_cold   ff_hot
=========================================  ========  ========  ========
Detector gain Kpd (V/rad)                  0.872     0.936     0.768
Amplifier gain A                           10.15     11.49     9.18
Tuning gain Kvco (MHz/V)                   504       543       469
DC loop gain K (GHz/rad)                   4.46      5.84      3.31
Crossover (MHz)                            79.6      96.9      67.2
Phase margin, delay counted (deg)          65.1      61.8      66.1
Amplifier pole (MHz)                       770       664       930
VCO control pole (MHz)                     939       1070      951
Filter zero (MHz)                          8.08      6.63      10.15
Lock-in from the detector curve (MHz)      92.0      113       76.5
Detector curve peak (V)                    1.01      1.10      0.875
Drop across R1 at quadrature (V)           0.413     0.417     0.438
Mean-current source saturation margin (V)  0.084     0.173     0.023
Amplifier output common mode (V)           1.281     1.092     1.454
Control pair drain-source voltage (V)      0.297     0.217     0.375
=========================================  ========  ========  ========

K is 3 GHz/rad or more at ff_hot, and both control poles are above 450 MHz
at tt and 385 MHz at ss_cold. The lock-in from the simulated curve misses
the plan's 99 MHz at tt and ff_hot, because the crossover spreads by 1.44
between ss_cold and ff_hot (the amplifier gain and Kvco both rise at
ss_cold), and ss_cold's step overshoot sets the upper end. The wake bench
still locks at 1.14 and 1.26 GHz at every corner, because each corner's code
centres 1.2 GHz within 0.5 %, so the start error is about 65 MHz rather
than the 90 MHz that the plan budgets for a 2.5 % centring error. The
detector's zero crossing sits near 96 degrees in ``pd_curve`` at every
corner. That offset has not been traced to the bench's latch loads or to
the detector itself.

2. Coarse Codes
===============

The free-running frequency at the centre of the fine control, for each code
at each corner, comes from ``signoff sim signoff/fatrill.toml vco_free
--corner C`` at commit 7d0374f. The corner's own code is marked with an
asterisk. Each sign-off corner's code centres 1.2 GHz within 0.5 %. The step
from code 0 to code 1 is 25 to 28 %, set by the locked code map, and the
later steps are 9 to 10 %.

======  ==========  ==========  ==========
Code    tt (GHz)    ss_cold     ff_hot
======  ==========  ==========  ==========
0       0.946       0.772       1.2035 *
1       1.2027 *    0.991       1.507
2       1.321       1.093       1.640
3       1.448       1.2055 *    1.780
======  ==========  ==========  ==========
