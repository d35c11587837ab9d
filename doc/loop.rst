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
16 fixed-seed mismatch samples at tt. The static figure is the worse of the
rising-edge and falling-edge errors, with its sign. The wake bench also
prints both edges apart and the duty of the detector's two inputs over the
lock window (``static_rise_ps``, ``static_fall_ps``, ``ref_duty_pct`` and
``out_duty_pct``). The two edges split by about 8.4 ps for each percent of
duty between the VCO's output and the shaped reference, which the XOR
detector averages out and the worse-edge figure does not.

Each group of devices was studied by rerunning sign-off samples with the
kit's mismatch left on in that group alone (a ``mismatch_factor`` of 0 in
every subcircuit, 1 in small wrappers around the group's devices, with
signoff's own start-up file so that the draws match the sign-off netlist
device by device). The table below gives the groups of sample 9 of the CI
run of commit 0586ff6 (rise and fall in ps, duty in %); the nominal run reads
1.2, 1.4, 50.15 and 50.17.

=====================================================  ======  ======  ========  ========
Mismatch left on in                                    Rise    Fall    Ref duty  Out duty
=====================================================  ======  ======  ========  ========
every device (the sign-off sample)                     -17.0   28.1    48.40     53.79
shaper duty-sense pair, its tail, resistors and caps   -5.80   8.56    48.42     50.14
shaper duty amplifier and integrator                   1.08    1.55    50.11     50.17
shaper limiters, trim and slice                        1.44    0.96    50.23     50.17
VCO ring (pairs, latches, loads)                       -0.70   3.42    50.15     50.62
VCO drivers (pairs, loads)                             -1.54   4.12    50.15     50.83
VCO output slice                                       -8.85   12.10   50.14     52.66
VCO output loads alone                                 -8.76   11.84   50.14     52.61
detector halves                                        4.46    4.61    50.16     50.17
=====================================================  ======  ======  ========  ========

Two further draws (seeds 9 and 14 run outside signoff's start-up file, so
valid draws but not the CI samples) put the detector halves at -16.3 and
-12.7 ps on both edges, the VCO drivers at 48.84 and 49.75 % of output duty
and the ring at 49.52 and 50.46 %, and every other group (amplifier, filter,
control path, bias, latch, buffers) within 1.5 ps of the nominal. The
reference duty is set by the duty-sense group, whose offset the duty loop
cannot null, the output duty by the output loads, ring and drivers, and the
mean of the two edges by the detector halves.

The duty-sense pair (now w=8 l=0.5), its averaging resistors (w=1 l=189.3)
and the VCO's output loads (w=5.73 l=19.88) were enlarged (design note
12.2). The 16 samples then read as below (``signoff sim
signoff/fatrill.toml wake --corner tt --at fref=1.2e9 --at full=0`` at
commit f609dc7, schematic next stages, core extracted).

==========================  ===========================  ===========================
Figure                      CI run of commit 0586ff6     After resizing (f609dc7)
==========================  ===========================  ===========================
static_ps, mean             7.4 ps                       7.55 ps
static_ps, sigma            16.6 ps                      15.16 ps
mean plus three sigma       57.3 ps                      53.0 ps
reference duty              47.0 to 52.5 %               49.03 to 50.99 %
output duty                 46.9 to 53.8 %               46.41 to 52.96 %
==========================  ===========================  ===========================

The stretch row is still missed. The detector halves' offset (sigma near
9 ps on the mean of the two edges, about 27 ps of three sigma alone) and
the output duty from the ring and drivers (sigma 1.8 %) remain. Resizing the
detector's pairs (w=6 l=0.3 from w=3 l=0.15) and selectors is the next
step; the ring's loads move its frequency, so their resizing needs the
codes re-centred. If area in the ring and drivers cannot cut the output
duty spread, a duty loop on the VCO output would be needed, which is a
change of the architecture and has not been reviewed. The figure of the
final CI run is in the README.

The detector's pairs were then tried at w=6 l=0.3 (four times the area,
same ratio), with the detector halves from their schematic, in a scratch
run of the 16 samples on commit df54bf8 (``signoff sim
signoff/fatrill.toml wake --corner tt --samples 16 --at fref=1.2e9 --at
full=0``). That commit simulated the lock latch's extraction (design note
10.5), so its baseline was run the same way: mean plus three sigma read
63.7 ps before and 69.6 ps after the change (static sigma 18.8 ps), and the
larger pairs cut the VCO's output swing from 586 to 541 mV at tt, because
their gates load both clocks. The offset of the detector halves therefore
does not set the figure alone, and area in the detector does not reach
15 ps. The two attempts (the duty-sense pair and output loads, and the
detector pairs) and the group study leave the output duty spread
of the ring, drivers and output loads (sigma 1.8 to 2.8 %, 8.4 ps of split
per percent) as the part that only a trim or a duty loop on the VCO output
can take out.

A third attempt put the drivers' poly loads (w=0.69, 2 um2 each) at four
times their area (w=1.38 l=6.26, and the shared drop resistor likewise),
with the core from its schematic, in a scratch run of the 16 samples on
commit 43750f4. The output duty's sigma read 2.19 %, no lower than before,
and the loop did not lock in 15 of the 16 samples within the run (lock
time 138 to 199 ns, 222 ps of mean plus three sigma), because the larger
resistors' capacitance and the schematic core without its drawn wiring
moved the centre off the code. The attempt shows no gain in the duty
spread, and the case is left to a trim.

