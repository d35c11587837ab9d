.. =============================================================================
.. datasheet.rst   Fatrill clock-cleanup PLL macro datasheet
.. =============================================================================

====================================================
Fatrill 1.2 GHz Clock-Cleanup PLL, SKY130 Hard Macro
====================================================

1. Description
==============

Fatrill squares up a 1.2 GHz clock that arrives over a long, noisy line and
hands a clean differential CML clock to a delay-line DPWM. The loop is fully
differential, so supply bounce reaches the output as common mode. A pulse
shaper turns the single-ended input into the VCO's own swing and source
impedance, a symmetric CML XOR phase detector in two halves drives a
lead-lag filter and a single-stage error amplifier, and an edge-combining
ring VCO closes the loop in quadrature. The ring runs at 400 MHz, and three
steering pairs combine its edges so that the output period is two stage
delays. A CML lock latch with a hold-off and a SystemVerilog lock detector
on a 100 MHz bench clock raise ``ready`` once the loop holds lock. The macro
powers down between bursts and wakes within 150 ns.

The loop follows Razavi and Sung, "A 6GHz 60mW BiCMOS Phase-Locked Loop
with 2V Supply" (ISSCC, paper TA 6.4), rebuilt on nfet_01v8 and pfet_01v8
with res_high_po loads and cap_mim_m3_1 capacitors.

The main features are listed below.

* 1.14 to 1.26 GHz input, 0.6 V peak-to-peak up to rail to rail, AC-coupled
  inside, 45 to 55 % duty.
* Ready within 150 ns of enable at every sign-off corner (83.0 ns worst).
* Static phase error within 15 ps of quadrature, untrimmed (7.3 ps worst).
* Output TIE under 20 ps peak-to-peak at a 1.2 GHz input with 30 mV of
  25 MHz supply ripple (17.1 ps worst); at 1.26 GHz it exceeds 20 ps at
  ss_cold.
* 12.7 mW locked at the typical corner, 3.5 uA powered down at the fast
  corner, hot.
* Every CML current set by a swing-regulated bias, so swings and loop gain
  follow the poly resistors rather than the MOS corner.
* Four coarse VCO ranges chosen once per part.

The figures above are the worst of the CI run of commit d02e5a2 over its
three corners (section 5).

2. Block Diagram
================

Every analog block is one SPICE subcircuit under ``cells/``, and
``cells/fatrill.spice`` connects them as drawn below. ``en`` gates the bias
cell and every tail.

::

            +---------+ ref  +--------+ pd  +-----------+ vc  +----------+ vco  +------------+
 clk_in --->| shaper  |--+-->| xor_pd |---->| error_amp |---->| vco_core |--+-->| out_buffer |---> out_p, out_n
            +---------+  |   +--------+     +-----------+     +----------+  |   +------------+
                         |        ^ vco                                     |
                         |        +-----------------------------------------+
                         |   +------------+ q, f +------------+ lock_ind +---------+
                         +-->| lock_latch |----->| level_conv |--------->| lockdet |---> ready
                             +------------+      +------------+          +---------+
                                   ^ vco                                      ^ clk_bench
  bias: constant-gm core with start-up, and a replica loop that sets every CML swing to vdd/3

The blocks and their functions are listed below.

==========  ===================================================================
Block       Function
==========  ===================================================================
bias        Constant-gm core with start-up, and a replica loop that sets
            ``nbias`` so that a ring load drops a third of vdd
shaper      MIM coupling onto a divider bias, two limiters, a duty loop that
            holds 50 % within 0.5 %, and a copy of the VCO's output slice
xor_pd      Two CML XOR halves with the inputs interchanged, lead-lag filter
            (R1 82 kohm, R2 1.2 kohm, C1 8.3 pF)
error_amp   Single-stage differential amplifier with poly loads
vco_core    Three CML ring stages, drivers, three steering pairs and two
            common-gate devices, coarse MIM segments and a start kick
out_buffer  CML output buffer, with a biased dummy on the shaped side
lock_latch  Two CML flip-flops sampling the shaped input on both VCO edges
level_conv  CML to CMOS conversion and a 12 to 20 ns hold-off
lockdet     Two-stage synchroniser and run counter on ``clk_bench``
==========  ===================================================================

3. Pin Description
==================

The macro has the pins below.

=========  =========  ==========================================================
Pin        Direction  Description
=========  =========  ==========================================================
vdd        supply     1.62 to 1.98 V
vss        supply     ground
clk_in     input      single-ended clock, AC-coupled inside
en         input      CMOS, high runs the loop, low powers it down and clears
                      ``ready``
coarse1    input      CMOS, VCO range code, most significant bit (code is
                      2 coarse1 + coarse0)
coarse0    input      CMOS, VCO range code, least significant bit
clk_bench  input      100 MHz CMOS clock of the lock detector
out_p      output     CML clock, positive side
out_n      output     CML clock, negative side
ready      output     CMOS, high once the loop holds lock
=========  =========  ==========================================================

4. Operating Conditions
=======================

The macro is specified over the conditions below.

==========================  =======  =======  ==============  ====
Parameter                   Min      Typ      Max             Unit
==========================  =======  =======  ==============  ====
Supply voltage, vdd         1.62     1.80     1.98            V
Temperature                 -40      27       85              C
Input frequency             1.14     1.2      1.26            GHz
Input swing, peak-to-peak   0.6               rail to rail    V
Input edges                          150                      ps
Input source impedance               200                      ohm
Input duty                  45       50       55              %
Output load, each side               100                      fF
Bench clock                          100                      MHz
Wait, vdd up to en rising   16                                us
==========================  =======  =======  ==============  ====

The wait is the least time from vdd within its range to ``en`` rising. The
shaper's input bias (``vbi``, a divider of 1.70 and 2.72 Mohm with about
2 pF) settles slowly after the supply rises, and until it has, the shaped
reference is too small for the lock latch. After a 10 ns supply ramp it
comes within 1 % of its settled level, at which every loop bench starts, in
15.7 us at ss_cold, 6.7 us at tt and 1.7 us at ff_hot (scratch run of the
macro with ``en`` low, commit f4868d1). With ``en`` raised sooner or tied to
vdd, ``ready`` rises only after that time. Wakes with the supply long up are
not affected.

5. Electrical Characteristics
=============================

Every row is judged by ``signoff`` at the three sign-off corners below,
each with the coarse code that section 7 prescribes for its process. The
loop benches drive ``clk_in`` at 1.2 GHz, unless a row names another input
frequency, from a 200 ohm source with 150 ps edges, load ``out_p`` and
``out_n`` with 100 fF each, and raise ``en`` at 20 ns. Every
block is biased by the macro's own ``bias`` cell. Phase error is measured at
the detector's inputs and averaged over each ring cycle, and the static
figure is the worse of the rising-edge and falling-edge errors over the
40 ns before a 50 ps input step.

=======  =======  ==========  ===========  ========  ====
Corner   Process  Supply (V)  Temp. (C)    Passives  Code
=======  =======  ==========  ===========  ========  ====
tt       tt       1.80        27           nominal   1
ss_cold  ss       1.62        -40          high      3
ff_hot   ff       1.98        85           low       0
=======  =======  ==========  ===========  ========  ====

.. include:: datasheet_characteristics.rst

6. Power-Down
=============

While ``en`` is low every tail gate is pulled to vss, the reference and its
start-up are cut, the filter nodes and the outputs rest at vdd, the lock
latch is held in its reset state, ``lock_ind`` is held low and the lock
detector is reset asynchronously, so ``ready`` is low even with
``clk_bench`` held. The input's bias dividers stay on, so that a running
``clk_in`` keeps the coupled node inside the rails. Because the filter holds
no differential charge, the VCO wakes at the centre of its fine range.

The power-down figures of the CI run of commit d02e5a2 are listed below,
with ``clk_bench`` held and ``clk_in`` running rail to rail.

========================================================  =====  ====  ======
Parameter                                                 Worst  Unit  Corner
========================================================  =====  ====  ======
Supply current, ``en`` low                                3.52   uA    ff_hot
Largest voltage across two terminals of an input device   1.927  V     ff_hot
========================================================  =====  ====  ======

The lock detector runs as RTL in the loop benches. The sleep bench draws
the leakage of its routed netlist (0.21 uA, from the fast Liberty file
``sky130_fd_sc_hd__ff_100C_1v95``, the nearest to ff_hot) as a current from
vdd, so the supply current above includes it, and prints it as
``logic_leakage_ua``. The flow bench fails if the routed leakage rises above
that figure.

7. Coarse Code
==============

The coarse code (``coarse1``, ``coarse0``) selects one of four MIM loads on
every ring output, decoded as a thermometer of three unequal segments. A
higher code gives a higher frequency. The code is chosen once per part, from
its free-running frequency at 27 C, as the code whose centre lies nearest
1.2 GHz.

The free-running frequency at the centre of the fine control is given below
for each code at each sign-off corner, with the corner's own code marked by
an asterisk. The figures come from ``make datasheet-runs`` (``signoff sim
signoff/fatrill.toml vco_free --corner tt,ss_cold,ff_hot -j 2``) at commit
537ae20, with the VCO core, the detector halves and the output buffer
extracted and the bias cell, amplifier and lock latch from their
schematics.

=====================================  ==========  ==========  ==========
Figure                                 tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
Code 0 (GHz)                           0.9789      0.8204      1.1972 *
Code 1 (GHz)                           1.2004 *    1.0161      1.4519
Code 2 (GHz)                           1.2989      1.1080      1.5604
Code 3 (GHz)                           1.3998      1.2022 *    1.6683
Fine range at own code, low (GHz)      0.7396      0.8201      0.7609
Fine range at own code, high (GHz)     1.9142      1.8526      1.8189
Tuning gain Kvco (MHz/V)               524.4       552.0       483.9
VCO control pole (MHz)                 1335        1399        1285
Start after ``en``, 90 % swing (ns)    22.4        28.2        17.9
=====================================  ==========  ==========  ==========

Each sign-off corner's own code centres 1.2 GHz within 0.3 %. The step from
code 0 to code 1 is 21.3 to 23.9 %, and the later steps are 6.9 to 9.0 %.
A part that falls between codes 0 and 1 starts further from the input than
the loop's lock-in range (section 9). The centre falls by about 0.09 % per
degree, so a code chosen at 27 C moves by 5 to 6 % at -40 and 85 C, and
the parts whose passives go against their transistors are not served by
any code (section 9).

8. Timing of Ready
==================

``ready`` rises once the loop holds lock. After ``en`` rises, the reference,
the replica loop and the VCO start, the loop acquires, and the lock latch
samples the shaped input on both VCO edges. A locked loop reads 1 on the
rising edge and 0 on the falling edge, and any other sample is bad. The
hold-off in ``level_conv`` starts at the first good sample and raises
``lock_ind`` after 12 to 20 ns with no bad sample, so a ring that has not
started, or a latch that is not clocked, never raises it. The lock detector
synchronises ``lock_ind`` through two flip-flops on ``clk_bench`` and raises
``ready`` on the third consecutive high sample. One low synchronised sample
clears ``ready``, and the hold-off keeps ``lock_ind`` low for longer than
one bench-clock period after any bad sample, so every slip after ``ready``
is seen.

The stages from ``en`` to ``ready``, and the clearing on a slip, are listed
below. The rows marked RTL are counts of bench-clock periods in
``rtl/lockdet.sv`` at 100 MHz.

===========================================  ===============  ===============================
Stage                                        Figure           Source
===========================================  ===============  ===============================
Reference start-up, to 90 % of tail current  30.9 to 38.0 ns  ``bias`` row, CI run of d02e5a2
VCO start, to 90 % of its swing              17.9 to 28.2 ns  ``vco_free``, section 7
Phase within 30 ps of its final value        27.2 ns at tt    ``wake`` at tt (see below)
Hold-off after the last bad sample           14.8 to 17.8 ns  ``holdoff_window`` row, CI run
Synchroniser, two flip-flops                 10 to 20 ns      RTL
Three consecutive high samples               30 ns            RTL
``ready`` after ``en``, sign-off corners     73.0 to 83.0 ns  ``ready_time`` row, CI run
``ready`` after ``en``, 16 mismatch samples  123.0 ns worst   ``ready_mismatch`` row, CI run
``ready`` cleared after ``lock_ind`` falls   20 to 30 ns      RTL, 21.8 ns in ``holdoff``
``ready`` cleared by one bad sample          1 (met)          ``slip_clears_ready`` row
``ready`` cleared by ``en`` low              at once          RTL, asynchronous reset
===========================================  ===============  ===============================

The lock time at tt is the transistor wake of the ``model`` bench in the
CI run of commit d02e5a2, which gave ``lock_ns`` 27.2 and ``ready_ns`` 83.0,
as the wake bench did. The start-up figures are the least and worst of
their three corners. The wake budget allows 20 ns for the start, 40 ns for
acquisition and 70 to 80 ns from the last bad sample to ``ready``. ``en``
low resets the lock detector at once, and its release passes two
flip-flops on ``clk_bench``, which ends long before the first good sample.

The ``holdoff`` bench drives the lock latch with a locked input, then with
one bad sample. In the CI run of commit d02e5a2 (bias cell, lock latch and
level converter from their schematics) it gave a hold-off of 16.1, 17.8
and 14.8 ns at tt, ss_cold and ff_hot. At each corner ``ready`` fell
21.8 ns after the bad sample and rose again 40 ns later.

9. Corner Crossings
===================

The crossings combine process, supply, temperature and passive skews that
the operating conditions allow but sign-off does not run. Each part carries
the coarse code that the free-running rule of section 7 gives it. They are
run by ``make crossings`` outside CI, and their analysis is in the Fatrill
Corner Crossings document (``doc/crossings.rst``). The crossings are
defined below.

======================  ==================  ==========  =========  ==============  ====
Crossing                Process             Supply (V)  Temp. (C)  Passives        Code
======================  ==================  ==========  =========  ==============  ====
slow_hot                ss                  1.62        85         high            3
fast_cold               ff                  1.98        -40        low             0
fast_hot_low            ff                  1.62        85         low             0
passives_high           tt                  1.80        27         high            3
passives_low            tt                  1.80        27         low             0
typical_cold            tt                  1.80        -40        nominal         1
typical_hot             tt                  1.80        85         nominal         1
between_codes           0.443 toward ff     1.80        27         0.443 toward    0
                                                                   low
slow_cold_passives_low  ss                  1.62        -40        low             0
fast_hot_passives_high  ff                  1.98        85         high            3
======================  ==================  ==========  =========  ==============  ====

The results below come from ``make crossings CROSSING_JOBS=3`` at commit
43750f4, with the VCO core, the detector halves and the output buffer
extracted, and the 0.6 V input (Fatrill Corner Crossings, section 9). The
hold-off comes from the ``holdoff`` bench at commit b63a374, whose lock
indicator is the one at commit 43750f4 (design note 4.7). The last two
crossings come from every call of the same target at commit 2e8ab23, with
the same circuits (Fatrill Corner Crossings, section 10). Ready, static
error and overshoot are the worst over the input frequencies at which the
part locked, and "(out)" marks a figure outside its limit.

======================  ========================  ===========  ===========  ===========  ===========
Crossing                Locks at 1.14, 1.2,       Ready (ns)   Static (ps)  Overshoot    Hold-off
                        1.26 GHz                                            (%)          (ns)
======================  ========================  ===========  ===========  ===========  ===========
slow_hot                no, no, no                none         none         none         18.4
fast_cold               yes, yes, yes             83.1         4.1          26.7 (out)   13.9
fast_hot_low            yes, yes, no              173.0 (out)  4.6          16.5         14.7
passives_high           yes, yes, yes             143.0        9.1          13.5         18.1
passives_low            yes, yes, yes             163.1 (out)  2.9          14.2         14.0
typical_cold            yes, yes, yes             93.1         3.6          23.4         15.7
typical_hot             yes, yes, no              93.0         6.4          12.0         16.6
between_codes           yes, yes, no              93.1         8.1          15.1         15.3
slow_cold_passives_low  no, yes, yes              143.0        -3.6         15.4         13.9
fast_hot_passives_high  yes, yes, no              153.0 (out)  14.2         14.4         19.2
======================  ========================  ===========  ===========  ===========  ===========

Every lock or overshoot case that fails is a start error beyond the loop's
lock-in or a crossover too high at -40 C. The slow and hot part centres
1.065 GHz at 85 C with the lowest crossover (44.9 MHz), so it locks at none
of the three frequencies. The part between codes, the typical part at 85 C
and the fast part at 1.62 V and 85 C start 67 to 168 MHz off at 1.26 GHz and
do not lock there, and the fast part at 1.62 V and the part with low
passives acquire at 1.14 GHz by slipping cycles and raise ``ready`` at 173
and 163 ns. At -40 C every gain rises, and fast_cold's crossover of 131 MHz
lifts its step overshoot to 26.7 % at 1.26 GHz. fast_hot_low's control
common mode fell to 0.98 V at wake there, under the 1.0 V of the sign-off
row. The amplifier's PMOS sources were then raised (design note 5.12), and a
rerun of that crossing alone reads 1.021 V, with ``ready`` at 183 ns at
1.14 GHz and still no lock at 1.26 GHz.

The parts whose passives go against their transistors share their 27 C
centre, and so their code, with the ff_hot and ss_cold parts, but the
temperature moves them the other way. The slow part with low passives
centres 1.326 GHz at -40 C and does not lock at 1.14 GHz, and the fast
part with high passives centres 1.097 GHz at 85 C, does not lock at
1.26 GHz and raises ``ready`` at 153 ns at 1.2 GHz. The first also lets
the control common mode fall to 0.899 V at wake, under the 1.0 V row, and
the second leaves the shaper's duty loop 39.7 degrees of margin, under
the 45 degree row.

The frequency-aided acquisition that the architecture names for these
cases is not built. The hold-off now holds its window at every crossing.
Every case stands open in section 15.

10. Mismatch
============

Sixteen fixed-seed mismatch samples of the wake bench run at tt in every CI
run. The figures of the CI run of commit d02e5a2 are below.

=============================================  ============  ================
Figure                                         Limit         Worst
=============================================  ============  ================
``ready`` after ``en``, every sample           max 150 ns    123.0 ns (met)
Static error, mean plus three sigma (stretch)  -15 to 15 ps  55.1 ps (missed)
=============================================  ============  ================

The stretch row gates nothing and is missed. Runs with the mismatch left on
in one group of devices at a time (Fatrill Loop Figures, section 3) place
the spread in the output duty of the VCO's ring, drivers and output loads
(sigma 1.8 to 2.8 %, which splits the rising and falling errors by 8.4 ps
per percent) and in the detector halves. Three attempts were made: the
shaper's duty-sense pair and the VCO's output loads were enlarged (53.0 ps),
the detector's pairs at four times the area (69.6 ps, with a lower output
swing) and the drivers' loads at four times the area (no lower duty
spread). The static error under mismatch is left to a trim or a duty loop
on the VCO output, which the architecture does not yet hold.

11. Model Agreement
===================

A real-number SystemVerilog model of the loop (``model/fatrill_model.sv``),
run in Verilator with a 10 ps step, takes the detector curve, the filter,
the amplifier's gain, pole and limit, the VCO's centre, Kvco and control
pole, the start of the bias, the shaped input and the ring, and the
hold-off from block simulations at the same corner, and runs the lock
detector's RTL itself. The ``model`` bench then compares its wake-to-lock
time with one transistor wake of the whole macro (row ``model_agreement``,
at most 25 %). The figures of the run named in section 5 are below.

==========================================  ========  ========  ========
Figure                                      tt        ss_cold   ff_hot
==========================================  ========  ========  ========
Lock time, transistors (ns)                 27.24     32.31     25.10
Lock time (model, ns)                       27.26     33.16     25.96
``lock_error_pct`` (%)                      0.06      2.63      3.39
Ready, transistors (ns)                     83.04     83.04     73.04
Ready (model, ns)                           73.01     83.01     73.01
Static error, transistors (ps)              3.17      -1.89     5.30
Static error (model, ps)                    1.16      -3.76     2.64
Step overshoot, transistors (%)             12.5      11.4      14.0
Step overshoot (model, %)                   6.5       3.6       9.6
==========================================  ========  ========  ========

The model's step overshoot reads about half the transistors', and it has no
limit on the VCO's fine range, so its pull-in beyond 90 MHz of start error
is optimistic (Fatrill Loop Model, sections 3 and 5). Its long sweeps of
start error, beat frequency and phase response are recorded in that
document.

12. Lock Detector Logic
=======================

The lock detector is ``rtl/lockdet.sv``, written for synthesis to
sky130_fd_sc_hd cells. Its settings are listed below.

=====================  =========================================================
Item                   Setting
=====================  =========================================================
Clock                  ``clk_bench``, 100 MHz
Synchroniser           two flip-flops on ``lock_ind``
``HIGH_COUNT``         3 consecutive high synchronised samples raise ``ready``
Clearing               one low synchronised sample clears ``ready``
Reset                  asynchronous, by ``en`` low, because ``clk_bench`` may be
                       held while powered down
=====================  =========================================================

``en`` low resets every register at once, and its release passes two
flip-flops on ``clk_bench`` first, so the release never meets a clock edge
unsynchronised. The logic rows of section 5 hold the figures of its
self-checking bench (``lockdet_bench``: a lock, a single slip after
``ready``, beats of 0 to 150 MHz with 83, 96, 100 and 117 MHz among them,
stuck and never-clocked indicators, ``en`` toggled mid-count and a held
bench clock, each with the hold-off at 12 and at 20 ns), its reset test in
Icarus (unknown outputs after reset, with the clock running and held), and
its sky130hd OpenROAD flow (route violations, setup slack at the slow
Liberty files and hold slack at the fast ones, each with a 5 % derate, one
file loaded at a time). Beats up to 14 MHz keep the phase inside the latch's
window for longer than the hold-off and the three samples, so ``ready`` can
rise during one and is cleared by the next slip. The detector cannot tell a
``lock_ind`` stuck high from lock. The flow and its figures are described in
the Fatrill Lock Detector document (``doc/lockdet.rst``). In the loop
benches the detector runs as its RTL under ngspice's d_cosim with Icarus.

13. Jitter
==========

Jitter is not characterised. ngspice has no periodic noise analysis and its
devices make no noise in a transient run, so the output jitter could only be
estimated from a ``.noise`` run, and no such run has been made. The one
timing-error figure of the macro is the TIE under supply ripple of section 5
(17.1 ps peak-to-peak worst, at ss_cold, with a 1.2 GHz input). At
1.26 GHz it exceeds 20 ps at ss_cold (24.7 ps from ``signoff sim
signoff/fatrill.toml ripple --corner ss_cold --at fref=1.26e9`` at commit
f4868d1).

14. Typical Curves
==================

Each figure below names the run that made it. The PNG files are drawn by
``doc/plot_datasheet.py``.

.. figure:: datasheet_wake.png

   Figure 1. Wake from ``en`` (20 ns) at tt, 1.2 GHz, 0.6 V input, with the
   50 ps input step near 120 ns: differential control voltage, phase error
   at the detector's inputs averaged over each ring cycle, and ``ready``,
   for the transistors and the model. Run: the ``model`` bench at tt in the
   CI run of commit 537ae20, drawn by ``make datasheet-plots``. The model's
   phase error before the ring starts is drawn at its initial value.

.. figure:: datasheet_detector.png

   Figure 2. Detector curve at tt: the filter's differential output against
   the VCO's phase behind the shaped input, from both detector halves on a
   slow VCO clock (zero at 90.8 degrees). Run: the ``model`` bench at tt in
   the CI run of commit 537ae20.

.. figure:: datasheet_vco.png

   Figure 3. Free-running frequency of each coarse code at the three
   sign-off corners, with the fine range at each corner's own code. Run:
   ``make datasheet-runs`` at commit 537ae20 (section 7).

.. figure:: vco_core_layout.png

   Figure 4. The drawn VCO core, from ``make plot`` (KLayout, drawn by
   ``layout/vco_core.py``).

15. Open Items
==============

.. include:: datasheet_open.rst
