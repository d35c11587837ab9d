.. =============================================================================
.. model.rst   Real-number loop model and its agreement with transistors
.. =============================================================================

===================
Fatrill Loop Model
===================

1. Model
========

``model/fatrill_model.sv`` is a real-number SystemVerilog model of the loop,
written as the loop's equations and run in Verilator. Every state variable
is a register on one step clock of 10 ps. The fastest pole of the loop is
the VCO control pole (1.29 to 1.39 GHz, a time constant near 120 ps), so the
step is about a twelfth of it, and the bench stops if a run's parameters put
the amplifier or control pole closer than eight steps. Each first-order
section is updated with its exact discrete-time factor, 1 - exp(-step/tau).

The model holds the blocks below, in loop order.

====================  =========================================================
Block                 Model
====================  =========================================================
Shaper                input phase delayed by the shaper's rising and falling
                      edge delays, each a table against time from enable
Detector              table of output (V) against the VCO's lag behind the
                      shaped input (degrees), from a transistor run of both
                      halves; zero when either clock is stopped
XOR averaging         delay line of a quarter reference period (208 ps)
Lead-lag filter       R1 to the supply on each side, R2 and a floating C1,
                      so the zero is 1/(2 pi 2 R2 C1)
Amplifier             gain A with one pole, limited as L tanh(A x / L)
VCO control path      one pole
VCO                   centre frequency at the corner's code plus Kvco times
                      the control, plus its start departure (a table)
Starts                bias, shaped input and ring each start at their own
                      time after enable; the ring's first full-size rising
                      edge is phase zero
Lock indicator        ``model/lock_indicator.sv``: the latch samples on each
                      VCO edge, with the hold-off from the block run
Lock detector         ``rtl/lockdet.sv`` unchanged, on the 100 MHz bench clock
====================  =========================================================

``model/model_bench.sv`` drives the model: the input clock with the wake
bench's 50 ps phase step, the enable and bench clock edges of the wake bench,
and an optional 25 MHz trapezoid added to the control. ``model/main.cpp``
clocks it. Every parameter is a plusarg and both tables are files, so one
build (``make model``) serves every corner. The model writes
``model_wake.csv`` (``time_ns,control_v,phase_error_ps,lock_ind,ready``) and
a file in the wake bench's vector format, so that ``benches/edges.py`` reads
the model and the transistors alike.

2. Model Bench
==============

The ``model`` command bench (``benches/model.py``) runs at the corner that
signoff gives it. It simulates the blocks through the corner's header and
netlist, each biased by the macro's ``bias`` cell, extracts the parameters
(``model/extract.py``), runs the model, and runs one transistor wake of the
whole macro. The decks are listed below.

=====================  ===================================================  ==========================================
Deck                   Circuit                                              Parameters
=====================  ===================================================  ==========================================
``blocks.sp``          filter, amplifier and VCO in series, loaded as in    R1, R2, C1, amplifier gain and pole,
                       the macro; both detector halves on a slow VCO clock  control pole, centre, Kvco, detector curve
``amp_dc.sp``          filter and amplifier, dc sweep across the filter     amplifier limit L
``start.sp``           every block of the macro on one bias from enable,    bias, shaped input and ring starts, start
                       the loop open and the VCO at its centre              profile (edge delays, VCO departure)
``holdoff.sp``         lock latch and level converter, one bad sample       hold-off
``benches/wake.sp``    the whole macro, run to 180 ns                       the transistor lock and ready times
=====================  ===================================================  ==========================================

Each block figure is read after the bias has settled: the small-signal
chain at its operating point, the tuning runs from 40 ns after enable, and
the detector curve from 38 ns. The start run is the exception, because its
purpose is the start itself. Its profile runs from the shaped input's start
to 70 ns after enable, every 0.5 ns, and its final values are read over its
last 10 ns.

The wake run is the wake bench's own deck with ``tstop`` at 180 ns (the
input step then falls near 120 ns, and the lock window runs from 80 ns) and
the control vectors ``vc_p`` and ``vc_n`` added to ``wake.dat``. The model
runs over the same span with the same step time, read from the transistor
run's ``step_at``. ``lock_error_pct`` compares the model's ``lock_ns`` with
the transistors', both taken by ``edges.wake_figures``. The bench prints
``lock_error_pct``, both lock and ready times, both static errors and step
overshoots, and the parameters. It leaves ``wake.dat``, ``model_wake.csv``,
``pd_curve.csv``, ``start_profile.csv`` and ``model_params.txt`` in its run
folder. One corner costs about 3 minutes of CPU (3:07, 2:58 and 3:11 at
tt, ss_cold and ff_hot, two ngspice runs at a time).

3. Agreement with Transistors
=============================

The figures below come from ``signoff sim signoff/fatrill.toml model
--corner C --out build/model_runs/C`` at commit 8d45360, run for tt,
ss_cold and ff_hot one after the other, and repeated at commit 16176d0
with the same figures. The blocks are on the schematic
except the VCO core, the detector halves and the output buffer, which are
extracted, as in every loop bench. The model's figures are marked (model),
the others come from transistors.

==========================================  ========  ========  ========
Figure                                      tt        ss_cold   ff_hot
==========================================  ========  ========  ========
Lock time, transistors (ns)                 27.24     32.31     25.10
Lock time (model, ns)                       27.26     33.16     25.96
``lock_error_pct`` (%)                      0.06      2.63      3.39
Ready, transistors (ns)                     83.04     83.04     73.04
Ready (model, ns)                           73.01     83.01     73.01
Static error, transistors (ps)              3.08      -2.41     5.25
Static error (model, ps)                    1.23      -4.02     2.63
Step overshoot, transistors (%)             12.9      12.2      14.1
Step overshoot (model, %)                   6.5       3.4       9.4
==========================================  ========  ========  ========

The extracted parameters of the same runs are listed below.

==========================================  ========  ========  ========
Parameter                                   tt        ss_cold   ff_hot
==========================================  ========  ========  ========
R1, with the detector's output (kohm)       64.84     75.33     51.19
R2 (kohm)                                   1.180     1.291     1.054
C1 (pF)                                     8.33      9.27      7.43
Filter zero (MHz)                           8.10      6.65      10.16
Detector slope at its zero (V/rad)          0.838     0.861     0.752
Detector zero (degrees of lag)              90.81     90.78     90.89
Detector curve peak (V)                     0.901     0.939     0.805
Amplifier gain                              10.11     11.43     9.17
Amplifier pole (MHz)                        689       596       832
Amplifier limit L (V)                       1.255     1.290     1.266
VCO centre at the corner's code (GHz)       1.2066    1.2173    1.1992
Kvco (MHz/V)                                533       574       489
VCO control pole (MHz)                      1340      1391      1293
XOR averaging delay (ps)                    208       208       208
Bias start, 90 % of nbias (ns)              5.93      9.85      4.48
Shaped input start (ns)                     6.38      10.59     4.58
Ring start (ns)                             11.92     17.45     10.18
Shaper delay, settled (ps)                  376       428       331
Hold-off (ns)                               15.23     17.40     15.73
==========================================  ========  ========  ========

The ready times differ by whole bench clock periods where they differ,
because ``lock_ind`` rises on either side of a bench clock edge. The model's
step overshoot is about half the transistors' at every corner, so the model
lacks some phase lag at the crossover (about 10 degrees); section 5 lists it.

4. Attempts
===========

The model's first form started the VCO at its settled centre frequency on
the ring's start and delayed the shaped input by its settled delay. It
locked too early, because in the transistor start the ring runs 120 to
160 MHz slow for its first 5 ns while the bias overshoots and settles, and
the shaper's edges move by up to 75 ps while its duty loop settles. The
second form takes both as tables against time from the open-loop start run.
The attempts are listed below (same command and corners). The first form's
ff_hot run gave no figure, because the model was rebuilt while it ran.

=======  ====================================================  ======  =======  ======
Commit   Model                                                 tt      ss_cold  ff_hot
=======  ====================================================  ======  =======  ======
6f02495  settled shaper delay, VCO at its centre from the      19.9 %  36.1 %   none
         ring's start
8d45360  shaper edge delays and VCO departure from the start   0.06 %  2.63 %   3.39 %
         run, as tables against time from enable
=======  ====================================================  ======  =======  ======

5. Model Sweeps
===============

The sweeps below are too long for CI. They come from ``make model-sweeps``
at commit 5d5ad3f, which ran the model alone with the parameters and tables
of the three corner runs of section 3 (commit 8d45360). Every run starts
from enable as the wake bench does. ``lock_ns`` and ``ready_ns`` are taken by
``edges.wake_figures`` over a 400 ns run with the input step at 340 ns.

5.1 Start Error
---------------

The start error is the input frequency less the VCO's centre. The input is
held at 1.2 GHz and the VCO's centre is set to 1.2 GHz less the error. The
errors span the input range's ends with the worst code centring (up to
90 MHz either way) and the part between codes (near 200 MHz). The table
gives the lock and ready times in ns after enable (model).

=================  =======  ============  ===========  ========  =============  ============
Start error (MHz)  tt lock  ss_cold lock  ff_hot lock  tt ready  ss_cold ready  ff_hot ready
=================  =======  ============  ===========  ========  =============  ============
-200               166.0    117.7         181.8        193.0     153.0          213.0
-150               99.3     73.5          110.5        123.0     103.0          143.0
-120               73.9     72.7          95.5         113.0     103.0          133.0
-90                63.9     56.5          70.5         93.0      83.0           103.0
-75                52.7     52.3          57.2         93.0      83.0           93.0
-60                38.5     49.0          45.5         83.0      83.0           93.0
-45                30.6     45.6          29.3         73.0      83.0           83.0
-30                28.9     34.8          28.0         73.0      83.0           73.0
-15                28.1     33.1          26.8         73.0      83.0           73.0
+0                 27.2     32.3          25.9         73.0      83.0           73.0
+15                26.0     31.5          25.1         83.0      83.0           73.0
+30                23.1     35.2          22.2         83.0      83.0           83.0
+45                31.0     36.9          28.4         83.0      83.0           83.0
+60                50.2     37.7          47.2         83.0      93.0           83.0
+75                51.4     56.9          47.2         83.0      83.0           83.0
+90                52.7     59.8          47.6         83.0      83.0           73.0
+120               55.2     64.0          62.6         93.0      83.0           93.0
+150               90.2     76.0          91.4         113.0     103.0          133.0
+200               147.2    129.8         160.5        173.0     153.0          193.0
=================  =======  ============  ===========  ========  =============  ============

Every start locked in the model, and ``ready`` never rose before the lock
time. Ready misses the specification's 150 ns at 200 MHz of either sign at
every corner (153 to 213 ns), and comes at 133 to 143 ns at 120 and
150 MHz at ff_hot, with little margin. The model has no
fine-range limit on the VCO (section 6), so its pull-in beyond 90 MHz is
optimistic. On transistors the part between codes does not lock at
1.26 GHz (start error 192 MHz), while the model locks at 200 MHz. These
cases are recorded as missed or unconfirmed, not as met.

5.2 Beats through the Lock Indicator
------------------------------------

The loop is opened (control held at zero) and the VCO runs at 1.2 GHz plus
the beat, for 1 us after enable. The lock indicator and the lock detector
RTL see every VCO edge. Every beat from 0 to 150 MHz in 1 MHz steps was
run. The table gives the first ``ready`` after enable in ns, or none, for
some of them (model).

==========  ====  =======  ======
Beat (MHz)  tt    ss_cold  ff_hot
==========  ====  =======  ======
0           83.0  none     73.1
1           83.0  243.0    73.1
5           73.1  103.1    73.1
10          73.1  93.0     153.1
20          none  none     none
50          none  none     none
83          none  none     none
96          none  none     none
100         none  none     none
117         none  none     none
150         none  none     none
==========  ====  =======  ======

No beat from 15 to 150 MHz raises ``ready`` at any corner, which includes
the aliasing beats of 83, 96, 100 and 117 MHz. Low beats do raise it: 1 to
14 MHz at tt and 1 to 13 MHz at ss_cold and ff_hot. At such a beat the
phase stays inside the latch's quarter-period window for 1/(2 beat), 36 ns
or more at 14 MHz, which is longer than the hold-off, the synchroniser and
three samples together, so the indicator cannot tell the beat from lock.
These are recorded as missed cases of "no early ready". In the closed loop
a start error passes through such a beat only while the loop pulls in, and
section 5.1 shows no early ready there. At 0 MHz the open-loop phase stays
where the ring started it: inside the window at tt and ff_hot, and 319 ps
from quadrature at ss_cold, where ``ready`` stays low.

5.3 Input Phase Steps
---------------------

The locked loop takes an input phase step (the input delayed) at 300 ns.
The table gives the largest ring-averaged phase error after the step (ps)
and the overshoot of the error beyond its final value, in percent of the
step (model).

=========  ============  ============  =============
Step (ps)  tt            ss_cold       ff_hot
=========  ============  ============  =============
10         -5.2 / 7.6    -4.4 / 5.8    -5.9 / 10.3
20         -10.4 / 7.6   -8.9 / 5.8    -11.7 / 10.3
50         -25.9 / 7.6   -22.0 / 5.8   -29.3 / 10.3
100        -52.9 / 7.6   -45.0 / 5.8   -59.6 / 10.3
200        -119.5 / 7.6  -157.4 / 5.8  -131.9 / 10.2
=========  ============  ============  =============

The overshoot does not depend on the step up to 100 ps. The model's
overshoot is lower than the transistors' 12 to 14 % at 50 ps (section 3).

5.4 Control Disturbance
-----------------------

A 25 MHz trapezoid with 1 ns edges is added to the differential VCO control
from enable on, standing for supply ripple that reaches the control. The
table gives the phase error's peak-to-peak over the 80 ns after ``ready``,
every edge, in ps (model).

================  ====  =======  ======
Disturbance (mV)  tt    ss_cold  ff_hot
================  ====  =======  ======
5                 5.8   5.9      6.4
10                11.6  11.1     12.7
20                23.2  21.7     25.5
================  ====  =======  ======

The error grows in proportion, about 1.2 ps per mV of control at 25 MHz.
How much supply ripple reaches the control is not modelled; the ripple
bench judges the transistors.

6. Limits
=========

The model leaves out these effects, which the figures above bear on:

- Some phase lag at the crossover. The model's step overshoot is half the
  transistors'. The detector's pulse shape, the filter nodes' own pole and
  the ring's response within a cycle are candidates; none is modelled.
- The VCO's fine range. Its tuning is linear about the centre, and the
  amplifier's limit alone bounds the control, so the model pulls in from
  start errors that the transistor VCO may not reach.
- The detector table is taken at 1.2 GHz. Start errors are made by moving
  the VCO centre, not the input frequency.
- Small-amplitude cycles before the ring and the shaped input reach half
  their final swing.

7. Planted Fault
================

The fault ``fault_circuit_model`` (``tests/faults/filter_r2_width.patch``)
draws the filter's R2 (``XR2p`` and ``XR2n``) at w=2 instead of w=1. It moves
the model's filter zero and is caught by the row ``filter_zero``, which holds
``pd_curve.fz_mhz`` between 5 and 13 MHz at every corner. The table below
comes from ``signoff sim signoff/fatrill.toml pd_curve --corner
tt,ss_cold,ff_hot -j 1`` at commit 8d45360, on the design and on a copy of it
with the patch applied (schematic filter).

==============================  ========  ========  ========
Filter zero (MHz)               tt        ss_cold   ff_hot
==============================  ========  ========  ========
Design                          8.11      6.66      10.18
With R2 at w=2                  15.44     12.62     19.36
==============================  ========  ========  ========

The fault misses the row at tt and ff_hot. The full fault run of sign-off
(``signoff run``) was not made here.
