.. =============================================================================
.. lockdet.rst   Lock detector design, benches and flow results
.. =============================================================================

=======================
Fatrill Lock Detector
=======================

1. Design
=========

``lockdet`` (``rtl/lockdet.sv``) samples the lock indicator on the 100 MHz
bench clock and raises ``ready`` once the loop holds lock. ``lock_ind`` comes
from the level converter at VCO-rate times and passes two flip-flops before
it is used. ``ready`` rises after three consecutive high samples and falls on
the first low one. The level converter's hold-off keeps ``lock_ind`` low for
12 to 20 ns after any bad sample of the lock latch, which is longer than one
bench period, so every slip is seen by at least one sample and clears
``ready``.

``en`` low clears every register at once, because the bench clock may be
held while the macro is powered down. The release of ``en`` reaches the
other registers only through a two-stage synchroniser on the bench clock, so
no register leaves reset on a clock edge. In the transistor benches the RTL
runs under ngspice's d_cosim with Icarus (``rtl/lockdet_cosim.spice``).

The ports are listed below.

============  =========  =====================================================
Port          Direction  Description
============  =========  =====================================================
``clk``       input      bench clock, 100 MHz (``clk_bench`` of the macro)
``en``        input      enable, active high, asynchronous
``lock_ind``  input      lock indicator, asynchronous to ``clk``
``ready``     output     high while the loop holds lock
============  =========  =====================================================

The only parameter is ``HIGH_COUNT``, the number of consecutive high samples
that raise ``ready`` (3). The registers are listed below.

===============  =============  ===============================================
Register         Cleared by     Function
===============  =============  ===============================================
``en_first``     ``en`` low     enable synchroniser, first stage (D tied high)
``run``          ``en`` low     enable synchroniser, second stage, clears the
                                others while low
``sync_first``   ``run`` low    ``lock_ind`` synchroniser, first stage
``sync_second``  ``run`` low    ``lock_ind`` synchroniser, second stage
``high_run``     ``run`` low    consecutive high samples, 2 bits, cleared by a
                                low sample, saturates at ``HIGH_COUNT`` - 1
``ready``        ``run`` low    output, cleared by a low sample
===============  =============  ===============================================

2. Timing of Ready
==================

Times are counted in rising edges of the bench clock (period T = 10 ns). The
first sample of ``lock_ind`` that can count is taken on the third edge after
``en`` rises. The timing of ``ready`` is given below.

======================================  ======================================
Event                                   ``ready``
======================================  ======================================
``lock_ind`` rises                      rises 4 edges after the first edge that
                                        samples it high (4T to 5T), once the
                                        enable synchroniser has released
``lock_ind`` falls                      falls 2 edges after the first edge that
                                        samples it low (2T to 3T)
``en`` falls                            falls at once, with or without a clock
``en`` rises                            low for at least 6 edges
======================================  ======================================

From enable, ``ready`` therefore rises at the later of the hold-off's end and
the third edge, plus 4T. In the logic bench (``en`` 4 ns after an edge) it
rises 66.0 ns after ``en`` at both ends of the hold-off window. In the
``holdoff`` transistor bench at tt it rises 63.1 ns after ``en``. In the
``wake`` bench at tt and 1.2 GHz (``signoff sim signoff/fatrill.toml wake
--corner tt --at fref=1.2e9`` at commit 3f1aa84) it rises at 83.0 and
73.0 ns with the 0.6 V and the rail-to-rail input, as in the CI run of
commit 26af92f, which had no enable synchroniser. The hold-off ends after
the synchroniser has released, so the synchroniser adds no delay there.

3. Testbench
============

``lockdet_bench`` (``benches/lockdet/lockdet_tb.sv``, run by
``benches/lockdet/run.sh bench`` in Icarus) drives ``rtl/lockdet.sv`` from
``model/lock_indicator.sv``, the real-number model of the lock latch and its
hold-off that the loop model also uses. The model samples the phase error on
every VCO edge, calls a sample bad when the error is a quarter period or more
from quadrature, and raises ``lock_ind`` one hold-off after the first good
sample that follows a bad one or enable. The VCO runs at 1.2 GHz plus the
beat, and each sample's phase error is exact. Every case runs with the
hold-off at 12 and at 20 ns, except where the table says otherwise, and the
starting phases of the beat sweep are drawn with a fixed seed.

These checks run through every case:

- At every bench edge ``ready`` equals a reference built from the bench's
  own samples of ``lock_ind``: high when the samples taken 2, 3 and 4 edges
  earlier were all high, counting only samples from the third edge after
  ``en`` rises.
- When ``ready`` rises, the first of the samples that raised it (4T
  earlier) was taken a whole hold-off after the last bad sample (no early
  ``ready``).
- Every bad sample taken while ``ready`` is high, or while the samples that
  raise it pass the synchroniser, is a slip after ``ready``, and ``ready``
  must fall within 3T + 0.5 ns of it.
- ``ready`` is low 10 ps after ``en`` falls.
- ``ready`` rises no sooner than 6T after ``en``, and ``lock_ind`` never
  rises within a hold-off of a bad sample or of enable.

The cases are listed below.

======================  ======================================================
Case                    Stimulus and case checks
======================  ======================================================
lock                    zero beat from enable; ``ready`` rises 4T or more
                        after ``lock_ind``, and within the later of the
                        hold-off plus T and 3T, plus 4T + 0.5 ns, of ``en``
single_slip             one bad sample 200 ns after enable, at ten phases of
                        the bench clock; ``ready`` falls, stays low for at
                        least a hold-off plus T less 0.5 ns, and returns
beats_0_to_150MHz       beats of 0 to 150 MHz in 1 MHz steps (83, 96, 100
                        and 117 MHz among them), 2 us each
stuck_low               ``lock_ind`` held low for 1 us (hold-off 12 ns);
                        ``ready`` never rises
never_clocked           no VCO edge for 1 us; ``lock_ind`` and ``ready`` stay
                        low
stuck_high              ``lock_ind`` held high; ``ready`` rises once
en_toggle               ``en`` low for 3 ns in the middle of the count, with
                        the model and with ``lock_ind`` held high; the count
                        restarts, and with the model ``ready`` waits for a
                        new hold-off
clock_held_low, _high   ``ready`` high, bench clock stopped low or high, then
                        ``en`` low for 50 ns and high for 200 ns; ``ready``
                        falls at once, stays low without a clock, and returns
                        once the clock runs
======================  ======================================================

The results below come from ``signoff sim signoff/fatrill.toml lockdet_bench
lockdet_reset --corner tt --out build/lockdet_runs/logic`` at commit
3f1aa84. The bench printed ``failures = 0``.

============================  ========  ===================  ===========  ======
Case                          Checks    Slips after ready    Ready rises  Failed
============================  ========  ===================  ===========  ======
lock, 12 ns                   49        0                    1            0
single_slip, 12 ns            514       10                   20           0
beats_0_to_150MHz, 12 ns      32593     174                  175          0
lock, 20 ns                   49        0                    1            0
single_slip, 20 ns            514       10                   20           0
beats_0_to_150MHz, 20 ns      31449     127                  131          0
stuck_low                     104       0                    0            0
never_clocked                 104       0                    0            0
stuck_high                    105       0                    1            0
en_toggle, model              55        0                    1            0
en_toggle, held high          55        0                    1            0
clock_held_low                74        0                    2            0
clock_held_high               74        0                    2            0
============================  ========  ===================  ===========  ======

``ready`` rose at beats up to 14 MHz with the 12 ns hold-off and up to
12 MHz with the 20 ns one, and never at 83, 96, 100 or 117 MHz. Every slip
after ``ready`` cleared it. A ``lock_ind`` stuck high raises ``ready``
66.0 ns after enable and holds it (``stuck_high_ready_ns``), because the
detector cannot tell a stuck indicator from lock. The lock latch's reset and
the hold-off's start at the first good sample keep the circuit from giving
that level without lock, which the ``no_input`` transistor bench holds
(``ready_stuck_high``, ``ready_stuck_low`` and ``lock_ind_no_clock`` all 0
at tt at commit 3f1aa84).

The planted fault ``tests/faults/lockdet_run_short.patch`` stops the run
counter one short, so ``ready`` rises after two high samples. Applied by hand
to a copy of the project and run with ``benches/lockdet/run.sh bench``, the
bench printed ``failures = 1195``, with failures in every case except
stuck_low and never_clocked.

4. Reset Test
=============

``lockdet_reset`` (``benches/lockdet/reset_tb.sv``, run by
``benches/lockdet/run.sh reset``) powers up with every input unknown and
the clock held, then applies ``en`` low with the clock held, with the clock
running and ``lock_ind`` unknown, and after lock with the clock running,
held high and held low. It looks at ``ready`` once per bench period, midway
between edges, and counts every look after the first reset at which it is x
or z. The run above printed ``unknown_outputs = 0`` over 90 looks. The same
test runs on the routed netlist in ``lockdet_flow`` (section 5).

5. Physical Design
==================

``flow/lockdet.sh`` takes ``rtl/lockdet.sv`` through the stock sky130hd
OpenROAD-flow-scripts in ``$FLOW_HOME`` (``flow/config.mk``,
``flow/lockdet.sdc``), in ``build/lockdet_flow`` or the bench's run folder,
on ``NUM_CORES`` cores (2 unless set). The settings are given below.

==========================  ==================================================
Setting                     Value
==========================  ==================================================
Front end                   Yosys with ``read_slang``
Corners of repair           slow: ``sky130_fd_sc_hd__ss_n40C_1v60.lib``,
                            fast: ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
Die, core                   60 x 60 um, 40 x 40 um
Clock                       ``clk``, 10 ns, uncertainty 0.25 ns for setup and
                            0.05 ns for hold
Derate                      0.95 early, 1.05 late
Output                      ``ready``, 2 ns output delay, 10 fF load
Repair margins              0.10 ns setup, 0.15 ns hold
Seed                        ``OR_SEED`` = 7
==========================  ==================================================

Both asynchronous inputs are false paths. ``lock_ind`` feeds only the first
flip-flop of its synchroniser, and the hold-off holds it for longer than a
bench period after every change, so a sample lost to metastability is taken
again on the next edge. ``en`` reaches only the clear pins of the enable
synchroniser. Its assertion needs no clock, and its release reaches the
other registers through ``run``, whose recovery and removal against
``clk`` are timed.

After the flow, OpenSTA reads the routed netlist, its SDC and its SPEF with
one Liberty file loaded at a time and the 5 % derate applied. Setup is
judged at ``ss_n40C_1v60`` and ``ss_100C_1v60``, hold at ``ff_n40C_1v95``
and ``ff_100C_1v95``, and the worse of each pair is the figure. Leakage is
read at ``sky130_fd_sc_hd__ff_100C_1v95.lib``, the file nearest to ff_hot
(1.98 V, 85 C), as its leakage power divided by 1.95 V. Route violations are
the detailed router's DRC errors plus its antenna-violating nets. The
figures are parsed by ``flow/lockdet_figures.py``, which fails on a missing
or garbled report.

The results below come from ``NUM_CORES=1 signoff sim signoff/fatrill.toml
lockdet_flow --corner tt --out build/lockdet_runs/flow`` at commit 3f1aa84
(about one minute).

========================  ===========  =====================================
Figure                    Value        Where
========================  ===========  =====================================
``route_violations``      0            detailed route
``setup_slack_ns``        6.0254       ss_n40C_1v60 (6.0681 at ss_100C_1v60),
                                       ``ready`` to its output port
``hold_slack_ns``         0.1471       ff_n40C_1v95 (0.1609 at
                                       ff_100C_1v95), ``en_first`` to ``run``
``leakage_ua``            0.20484      ff_100C_1v95
``gate_unknown_outputs``  0            reset test on the routed netlist
========================  ===========  =====================================

The routed block holds 7 flip-flops, 5 logic cells, 4 clock buffers, 4
repair buffers and 16 tap cells (314 um2 of cells). The reset test on the
routed netlist uses the kit's cell models in functional mode with unit
delays (``-DFUNCTIONAL -DUNIT_DELAY=#1``), and an unknown output there fails
the flow bench, because no row holds that figure.

6. Leakage in the Sleep Figure
==============================

The lock detector runs as RTL in the transistor benches and draws nothing
from ``vdd`` there. ``flow/lockdet.sh --write-leakage`` (``make
lockdet-leakage``) writes the routed leakage, rounded up to 0.01 uA, into
the generated include ``flow/lockdet_leakage.spice``. The ``sleep`` deck
includes it and draws that current from ``vdd`` (``Ilogic``), so
``idle_ua`` holds it, and prints it as ``logic_leakage_ua``. The flow bench
fails when the routed leakage exceeds the committed value, so the include
cannot fall behind a design that leaks more.

``signoff sim signoff/fatrill.toml sleep --corner ff_hot --out
build/lockdet_runs/sleep`` at commit 3f1aa84 printed ``idle_ua = 3.3028``
with ``logic_leakage_ua = 0.21`` (3.09 uA without the logic), against the
specification's 5 uA.

7. Not Run
==========

- The self-checking bench runs on the RTL only. The routed netlist runs
  only the reset test, with unit delays.
- No KLayout DRC or LVS of the routed block was run. The flow's ``make
  lvs`` fails as installed.
- The kit has no Liberty file at 1.98 V and 85 C. Leakage is read at 1.95 V
  and 100 C and timing at the four files named above.
- ``lockdet_bench``, ``lockdet_reset`` and ``lockdet_flow`` have no
  corners. The transistor benches around the detector (``holdoff``,
  ``no_input``, ``sleep``, ``wake``) were run here only at the corners
  named in this section.
