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
     - ``wake`` locks at 1.14, 1.2 and 1.26 GHz at tt (the CI run). The
       model takes the simulated curve (``model`` bench, row
       ``model_agreement``), and ``make model-sweeps`` runs start errors up
       to 200 MHz (doc/model.rst). The lock-in from the curve still misses
       the plan's 99 MHz at tt and ff_hot (``review_lock_in`` in the open
       list).
   * - R7
     - The flip-flop alone lets a beat alias into three high samples, so
       ready rises before lock.
     - serious
     - Hold-off of 12 to 20 ns in ``level_conv``.
     - Row ``holdoff_window`` (``holdoff`` bench, the ``bias`` cell) in the
       CI run. Row ``logic_bench``: ``lockdet_bench`` drives beats of 0 to
       150 MHz through the lock indicator's model, 83, 96, 100 and 117 MHz
       among them, with the hold-off at 12 and 20 ns (doc/lockdet.rst).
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

2. Review of the First Transistor Cut
=====================================

The first cut was reviewed device by device, with short block runs at the
three corners on the macro's own reference and loop runs at conditions that
no bench covered. The second revision of the plan fixed the findings below.
Each row names the test or run that now covers it. Unless a row says
otherwise, "the CI run" is ``bash .ci/run`` in a clean clone of the commit
named in the README, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - C1
     - The constant-gm reference let CML swings, detector gain, amplifier
       gain and Kvco follow the MOS corner, so the loop never pulled in at
       ss_cold.
     - serious
     - Replica loop in ``bias`` sets ``nbias`` so that a ring load drops a
       third of vdd.
     - ``bias`` bench: unit mirror within 0.6 % of swing over R at every
       corner. Rows ``locks`` and ``lock_range`` in the CI run.
   * - C2
     - Block benches made their own ``nbias`` and hid the corner spread.
     - serious
     - Every bench that feeds a row or the model instantiates the ``bias``
       cell.
     - Read in every deck of ``benches/``; the hold-off moved from 11.8 to
       25.2 ns over the corners once the real bias was in (design note
       4.5).
   * - C3
     - ``shaper_duty`` read the duty inside the input bias's settling.
     - serious
     - The duty is read 100 ns after ``en``, after the duty loop has
       settled (design note 12.5), and the deck says so.
     - ``shaper_duty`` in the CI run.
   * - C4
     - The shaper's duty (53.3 % at ss_cold, 55.4 % at ff_hot) and the
       input's own duty set most of the static error.
     - serious
     - Divider-biased input and a duty loop.
     - Row ``shaped_duty`` (45, 50 and 55 % input, 0.6 V and rail to rail)
       and ``duty_loop_margin`` in the CI run; worst duty error 0.44 % at
       ss_cold (shaper_duty runs at commit e0ce7c0).
   * - C5
     - A rail-to-rail input drove the coupled gate to 3.74 V powered down,
       and the sleep figure passed by being negative.
     - serious
     - Attenuating coupling onto an always-on divider, a header on the
       first limiter.
     - Rows ``input_stress_asleep`` and ``input_stress_running``, and
       ``sleep_current``, in the CI run.
   * - C6
     - K of 1.35 to 1.53 GHz/rad gave 85 to 96 MHz of lock-in, and the
       code step from 0 to 1 was 29 %.
     - serious
     - Detector current, R1, R2, C1, amplifier and control path redesigned
       to the loop table; codes re-centred on the real bias.
     - ``loop_ac``, ``pd_curve``, ``amp_ac`` and ``vco_free`` runs in
       doc/loop.rst: K 3.31 to 5.84 GHz/rad, codes within 0.5 %. The
       lock-in from the detector curve is 92 MHz at tt and 76.5 MHz at
       ff_hot, short of the plan's 99 MHz; the loop locks at 1.14 and
       1.26 GHz at every corner because the codes centre within 0.5 %.
       Open in ``signoff/pending`` as ``review_lock_in``.
   * - C7
     - Slow and hot never locked, fast and cold slipped for 110 ns.
     - serious
     - Crossings run outside CI with the code the free-running rule gives.
     - ``make crossings`` (doc/crossings.rst, on the schematic core): slow
       and hot does not lock, the part between codes does not lock at
       1.26 GHz, the cold crossings overshoot by 25.3 to 27.9 %, and the
       hold-off leaves its window at slow and hot and at fast and cold.
       Each is listed in ``signoff/pending`` with its analysis.
   * - C8
     - The control pair was in triode at ss_cold, and the amplifier's
       output dipped below its range at wake.
     - serious
     - Amplifier output raised (PMOS sources 3.2 times the reference);
       the tail fed from ``nbias`` through 20 kohm and the sources'
       reference doubled, so that the tail follows the sources at wake.
     - ``amp_ac``: control pair drain-source 0.217 to 0.375 V over the
       corners (doc/loop.rst). ``wake`` at 1.2 GHz (``vc_cm_min_v``, lowest
       control common mode from ``en`` to the input step): 1.24 V at tt,
       1.07 V at ss_cold (1.09 V settled) and 1.29 V at ff_hot, against
       0.57 V at tt before (design note 5.11).
   * - C9
     - The start kick's sense node sat 26 mV from its trip at ss_cold.
     - serious
     - Pull-up l=8, sense device w=2.
     - ``vco_free --corner ss_cold``: sense node at 5.9 mV.
   * - C10
     - The edge script had no known answer for ``settle_ps``, tested only
       one worst in both orders, and held its own copy of the step time.
     - serious
     - Known answers for every judged figure, both orders for every worst,
       step time written by the deck as ``step_at``.
     - ``tests/test_edges.py`` in the CI run.
   * - C11
     - ``make test`` stopped at the first failing configuration.
     - minor
     - Every configuration runs, then the target fails if any failed.
     - ``Makefile``, target ``signoff``.
   * - C12
     - Control-path and top-level clock nets carried little or no wire
       load.
     - minor
     - Estimates from a floorplan sketch, written beside them.
     - ``cells/vco_core.spice`` and ``cells/fatrill.spice``; replaced by
       extraction once the core is drawn.
   * - C13
     - The sleep figure left out the lock detector.
     - minor
     - The routed netlist's leakage at the fast Liberty corner is drawn
       in the sleep deck from the flow's generated include.
     - ``sleep`` prints ``logic_leakage_ua`` beside ``idle_ua``, and
       ``lockdet_flow`` fails if the routed leakage exceeds the include.

3. Review of the Second Revision
================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - V1
     - A 2.7 MHz zero left a 57 to 71 ns tail, so settling and static error
       failed at 1.14 GHz.
     - serious
     - Zero near 8 MHz, control poles above 450 MHz at tt and 385 MHz at
       ss_cold, static figure read at least 100 ns after the VCO starts.
     - ``loop_ac`` (doc/loop.rst): zero 6.6 to 10.2 MHz, poles 664 MHz or
       more, margin 61.8 to 66.1 degrees. Rows ``settling`` and
       ``static_phase_range`` in the CI run.
   * - V2
     - The hold-off started before any sample, and a single slip after
       ``ready`` cleared it only 40 % of the time.
     - serious
     - The hold capacitor stays empty while the latch holds its bad reset
       state, so the hold-off starts at the first good sample; one low
       synchronised sample clears ``ready``.
     - Rows ``no_clock_lock`` (``no_input`` bench, VCO stopped) and
       ``slip_clears_ready`` (``holdoff`` bench) in the CI run, and the
       single-slip, never-clocked and stuck cases of ``lockdet_bench``
       (row ``logic_bench``).
   * - V3
     - Replica bias holds I times R but not gm over I, so the crossover
       rises at ss_cold and K falls at ff_hot.
     - serious
     - Loop budgeted per corner.
     - ``loop_ac`` at each corner (doc/loop.rst): crossover 67.2 MHz at
       ff_hot to 96.9 MHz at ss_cold; row ``loop_step`` in the CI run.
   * - V4
     - Passives against the transistors (ss low at -40 C, ff high at
       85 C) start 186 and 163 MHz off and miss lock at 1.14 and 1.26 GHz.
     - serious
     - None kept after three attempts; listed.
     - ``make crossings``; ``signoff/pending``.
