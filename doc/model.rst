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
ss_cold and ff_hot one after the other. The blocks are on the schematic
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
The attempts are listed below (same command and corners).

=======  ====================================================  ======  =======  ======
Commit   Model                                                 tt      ss_cold  ff_hot
=======  ====================================================  ======  =======  ======
6f02495  settled shaper delay, VCO at its centre from the      19.9 %  36.1 %   not run
         ring's start
8d45360  shaper edge delays and VCO departure from the start   0.06 %  2.63 %   3.39 %
         run, as tables against time from enable
=======  ====================================================  ======  =======  ======

5. Model Sweeps
===============

SWEEPS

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
