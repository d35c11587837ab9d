.. =============================================================================
.. design_review.rst   Review findings, fixes and the runs that cover them
.. =============================================================================

=====================
Fatrill Design Review
=====================

1. Findings
===========

The plan was reviewed before design by hand analysis of the requirements and
the plan, and the faults that could be shown with a failing case were fixed in
the plan. A second review of the plan added three cases (S1 to S3). The table
below gives each finding, its severity, the fix, and the test or run that now
covers it. Every run named here is a ``signoff sim`` or ``signoff run`` of the
schematic (no layout exists yet). "CI run" means ``bash .ci/run`` in a clean
clone of commit 29fb49c. Block benches whose ``nbias`` is made in the
bench say so, because their tails then carry 10 uA/um at every corner, which
the reference does not give at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - Shaper comparing ``clk_in`` with its own RC mean on an NMOS pair
       starves its tail at ss_cold and skews the duty.
     - serious
     - ``clk_in`` is AC-coupled onto a 1.1 V bias, the other gate takes the
       same bias through a matched resistor.
     - ``shaper_duty --corner tt --at vdd=1.62,1.98 --at full=0,1`` (tt
       process, 27 C, bench ``nbias``): duty 50.68 and 51.51 % at 1.62 V,
       50.98 and 51.29 % at 1.98 V, for 0.6 V and rail-to-rail inputs. Slow
       and fast process were not run.
   * - R2
     - Filter and detector current sized for a loop gain past the
       amplifier's pole.
     - serious
     - Detector current, R1, R2 and C1 stated. The filter now uses 9.5 uA a
       half into R1 = 38 kohm (design note 5.1).
     - ``pd_curve --corner tt`` (bench ``nbias``): see section 2.
   * - R3
     - A 0.75 cancelling source in triode halves the filter's DC gain.
     - serious
     - No cancelling source.
     - ``pd_curve --corner tt``: common mode at quadrature, see section 2.
   * - R4
     - Loop gain of 800 MHz/rad leaves 16.8 ps of static error at 1.14 GHz.
     - serious
     - K raised, and ``static_phase_range`` holds 1.14 and 1.26 GHz.
     - Measured at tt: detector 0.366 V/rad (``pd_curve``), amplifier 8.0
       (``amp_ac``), Kvco 613 MHz/V (``vco_free``), so K is about
       1.80 GHz/rad. ``wake`` at tt: static error -13.5 ps at 1.14 GHz and
       14.8 ps at 1.26 GHz (the CI run).
   * - R5
     - Equal coarse steps cannot centre both extremes, and temperature and
       passive skew move the VCO by up to 25 %.
     - serious
     - Three unequal MIM segments in a thermometer decode, fine range over
       +/-18 %.
     - ``vco_free --at coarse=0,1,2,3`` at each corner (bench ``nbias``):
       see section 3. With the real reference the loop does not lock at
       ss_cold; that case is open in ``signoff/pending``.
   * - R6
     - A real detector curve gives less lock-in range than the triangle.
     - serious
     - Lock-in from the simulated curve, worst starts in the model first.
     - ``wake`` locks at 1.14, 1.2 and 1.26 GHz at tt (the CI run).
       The model is not built yet, so the lock-in check on the simulated
       curve waits for it.
   * - R7
     - The flip-flop alone lets a beat alias into three high samples, so
       ready rises before lock.
     - serious
     - Hold-off of 12 to 20 ns in ``level_conv``.
     - Row ``holdoff_window`` (``holdoff`` bench, bench ``nbias``): 14.2 to
       18.8 ns over the three corners (the CI run). The beat sweep waits for the lock
       detector's bench.
   * - R8
     - A balanced ring starts from rounding after 32 to 40 ns; an unclocked
       latch could read 1.
     - serious
     - Kick into one ring stage once ``nbias`` conducts; latch reset to 0
       while ``en`` is low.
     - ``vco_free --corner tt``: full swing 9.8 ns after ``en`` (bench
       ``nbias``). ``holdoff --corner tt``: ``q_reset_ok`` = 1.
   * - R9
     - Unlike loads and edge rates at the detector's two inputs give about
       12 ps of offset.
     - serious
     - Shaper drives a copy of the VCO's output slice, dummy clock pairs and
       a dummy output buffer on the shaped side.
     - ``wake`` prints ``edge_ratio``: 0.94 at tt (the CI run).
   * - R10
     - The edge-combining pattern reads as extra overshoot on a 20 ps step.
     - serious
     - Phase error averaged over each ring cycle, 50 ps step, 60 degrees of
       margin as the target.
     - ``tests/test_edges.py``: ring average and pattern tests.
       ``loop_step`` reads 18.9 % at tt (the CI run).
   * - R11
     - A 350 ns run at a 1 ps step takes 5 minutes.
     - minor
     - Truncation-error control with a step ceiling, CPU time measured.
     - One ``wake`` run at ss_cold, alone on one core (ngspice's own
       analysis time): 93 s for the 280 ns deck with a 20 ps ceiling, KLU
       and ``xtrtol`` 7; 197 s for a 300 ns deck with the plan's 10 ps
       ceiling (design note 5.3). The whole CI run took 8.9 minutes on 8
       cores.
   * - R12
     - Block currents did not add up.
     - minor
     - Table corrected.
     - ``wake`` power at tt: 11.34 mW (the CI run).
   * - S1
     - A part midway between two coarse codes, or at a temperature extreme,
       starts further off than the lock-in range and the static budget
       allow.
     - serious
     - Not built yet. The locked runs for a part between codes and for tt at
       -40 and 85 C come with the corner work.
     - Listed as ``case_between_codes`` in ``signoff/pending``.
   * - S2
     - A replica ring stage running at three times its rate multiplies the
       limiters' duty error, and averaging both edges hides it.
     - serious
     - The shaper has no replica ring stage; a limiter drives the replica
       steering pair. ``static_ps`` is the worse of the rising-edge and
       falling-edge errors.
     - ``tests/test_edges.py::test_static_error_takes_worse_edge``; R1's run
       for the remaining duty error.
   * - S3
     - With no input clock the shaped input sits static, possibly high, and
       ready rises while the VCO free-runs.
     - serious
     - A second flip-flop samples on the VCO's falling edge, where a locked
       loop reads 0, and any 1 there pulls ``lock_ind`` low.
     - Rows ``stuck_input_high`` and ``stuck_input_low`` (``no_input``
       bench, bench ``nbias``): ready stays low at tt, ss_cold and ff_hot
       (the CI run).

2. Detector and Amplifier at tt
===============================

The detector and amplifier figures below come from ``signoff sim
signoff/fatrill.toml pd_curve --corner tt`` and ``amp_ac --corner tt`` with
the filter of design note 5.1 and the bench's own ``nbias``.

=====================================  ===========
Figure                                 Value
=====================================  ===========
Detector gain at quadrature            0.366 V/rad
Zero crossing                          90.0 deg
Largest mean output                    0.493 V
Filter common mode at quadrature       1.474 V
Detector and filter current            333 uA
Amplifier gain                         8.0
Amplifier pole                         854 MHz
Amplifier output common mode           1.338 V
Amplifier output range (gain -20 %)    0.578 V
=====================================  ===========

The R1 drop at quadrature is 0.33 V, so no cancelling source is needed.

3. Free-running Frequency
=========================

The VCO core was run alone at the centre of its fine control for every code at
each corner, with ``signoff sim signoff/fatrill.toml vco_free --corner C --at
coarse=0,1,2,3`` and the bench's own ``nbias`` (10 uA/um). The code that the
corner carries is marked with an asterisk.

=====  =========  ===========  ==========
Code   tt (GHz)   ss_cold      ff_hot
=====  =========  ===========  ==========
0      0.932      0.758        1.174 *
1      1.199 *    0.989        1.484
2      1.344      1.121        1.644
3      1.457      1.227 *      1.764
=====  =========  ===========  ==========

Each corner's code centres 1.2 GHz within 2.5 % with the bench's bias. In the
whole macro the reference gives about 4.4 uA/um at ss_cold and 18.6 uA/um at
ff_hot (bias bench), and the loop then misses lock at ss_cold. That is open in
``signoff/pending`` and belongs to the corner work.
