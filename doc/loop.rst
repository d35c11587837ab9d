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
--corner C`` at commit 20b2f63, on the drawn core's extraction. The corner's
own code is marked with an asterisk. Each sign-off corner's code centres
1.2 GHz within 0.6 %. The step from code 0 to code 1 is 20.7 to 23.8 %, set
by the locked code map, and the later steps are 6.8 to 8.9 %.

======  ==========  ==========  ==========
Code    tt (GHz)    ss_cold     ff_hot
======  ==========  ==========  ==========
0       0.9810      0.8250      1.1988 *
1       1.1987 *    1.0210      1.4471
2       1.2966      1.1121      1.5536
3       1.3943      1.2070 *    1.6591
======  ==========  ==========  ==========

On the drawn core the same runs give Kvco of 532, 592 and 493 MHz/V and a
control pole of 1345, 1354 and 1299 MHz at tt, ss_cold and ff_hot, and a
fine range of 0.733 to 1.919 GHz at tt. The loop figures of section 1 were
taken on the schematic core before it was drawn.

3. Static Error under Mismatch
==============================

The stretch row holds the mean plus three sigma of the static error over
16 fixed-seed mismatch samples at tt. Before the core was drawn, the 16
samples of a ``signoff run signoff/fatrill.toml`` on commit 3b2b83f (the
schematic with estimated wiring) gave static errors from -21.7 to
+27.0 ps, with the nominal run at +1.6 ps.

To find which devices set that spread, samples 4 (+27.0 ps) and 13
(-21.7 ps) were rerun outside sign-off with mismatch left on in one group of
cells at a time and set to zero in the others, by a local
``mismatch_factor`` parameter in each subcircuit of the run's own netlist.
The table below gives the static error of each rerun.

==========================================  ===========  ===========
Mismatch left on in                         Sample 4     Sample 13
==========================================  ===========  ===========
every cell (the sign-off run)               +27.0 ps     -21.7 ps
shaper                                      +2.8 ps      +4.1 ps
detector halves and filter                  -4.8 ps      -3.8 ps
lock latch, level converter, buffers        +1.7 ps      +1.7 ps
VCO core, amplifier and bias                +8.8 ps      +10.6 ps
==========================================  ===========  ===========

No single group accounts for the spread, and the groups' shifts from the
nominal run do not add up to the whole sample's. The draws of a group
alone may not be the draws that the same devices took in the whole
sample, so these reruns show each group's own size of effect (a few
picoseconds) rather than a breakdown of samples 4 and 13. The spread is
not resolved and no device has been resized for it yet.

On the drawn core, the CI run of commit 0586ff6 gave the 16 samples'
static errors below, in picoseconds, with a mean of 7.4 ps, a standard
deviation of 16.6 ps and a mean plus three sigma of 57.3 ps.

    -24.1 -12.8 -12.7 -12.6 -10.5 9.0 9.4 11.2 13.5 16.3 17.1 17.8 18.2
    19.2 28.1 32.0

No sample lies within 9 ps of zero, although the nominal run reads 1.4 ps.
The static figure is the worse of the rising-edge and falling-edge errors,
with its sign, so a sample whose two edges split evenly about a small mean
reads as one or the other sign. That points to a duty error of the VCO's
output (or of the shaped input) under mismatch, which the XOR detector
averages out and the worse-edge figure does not. The VCO's output duty has no
loop of its own. The rising and falling errors of each sample are not yet
printed apart, so this reading is not confirmed.
