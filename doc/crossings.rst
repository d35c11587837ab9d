.. =============================================================================
.. crossings.rst   Corner crossings and the part between codes
.. =============================================================================

=========================
Fatrill Corner Crossings
=========================

1. Crossings
============

Sign-off judges the macro at three corners (tt, ss_cold and ff_hot). The
crossings combine process, supply, temperature and passive skews in ways that
the specification's ranges allow but sign-off does not run. They are defined
in ``crossings/crossings.toml``, which CI does not read, and each part carries
the coarse code that the free-running rule gives it (section 2). The
crossings are listed below.

======================  ==================  ==========  ===========  ==============  ====
Crossing                Process             Supply (V)  Temp. (C)    Passives        Code
======================  ==================  ==========  ===========  ==============  ====
slow_hot                ss                  1.62        85           high            3
fast_cold               ff                  1.98        -40          low             0
fast_hot_low            ff                  1.62        85           low             0
passives_high           tt                  1.80        27           high            3
passives_low            tt                  1.80        27           low             0
typical_cold            tt                  1.80        -40          nominal         1
typical_hot             tt                  1.80        85           nominal         1
between_codes           0.443 toward ff     1.80        27           0.443 toward    0
                                                                     low
slow_cold_passives_low  ss                  1.62        -40          low             0
fast_hot_passives_high  ff                  1.98        85           high            3
======================  ==================  ==========  ===========  ==============  ====

2. Coarse Codes
===============

A part's code is chosen once, from its free-running frequency at 27 C, as the
code whose centre lies nearest 1.2 GHz. Each part was run with ``signoff sim
crossings/crossings.toml vco_free --corner C --at temp=27 --samples 0``. The
bench measures all four codes in one run at the centre of the fine control,
so the code sweep needs no ``--at coarse``. The runs were made at commit
b2cb8ce, the part between codes at commit b6f56af with the make run of
section 4, and the last two parts (section 10) at commit 2e8ab23. The bench
and every cell that it simulates are the same at the first two commits. At
the third the core is drawn, and there code 3 of the ss part with high
passives reads 1.1272 GHz and code 0 of the ff part with low passives
1.2529 GHz. The table below gives the centres in GHz, with the chosen code
marked by an asterisk.

============================  ======================  ========  ========  ========  ========  ======
Part at 27 C                  Crossings               Code 0    Code 1    Code 2    Code 3    Error
============================  ======================  ========  ========  ========  ========  ======
tt, 1.80 V, nominal           typical_cold,           0.9465    1.1994 *  1.3143    1.4378    -0.05 %
                              typical_hot
ss, 1.62 V, high              slow_hot                0.7377    0.9406    1.0364    1.1390 *  -5.1 %
ff, 1.98 V, low               fast_cold               1.2474 *  1.5855    1.7390    1.9044    +3.9 %
ff, 1.62 V, low               fast_hot_low            1.2608 *  1.5782    1.7164    1.8624    +5.1 %
tt, 1.80 V, high              passives_high           0.7420    0.9537    1.0566    1.1701 *  -2.5 %
tt, 1.80 V, low               passives_low            1.2458 *  1.5603    1.6969    1.8403    +3.8 %
0.443 toward ff and low       between_codes           1.0681 *  1.3482    1.4734    1.6074    -11.0 %
ss, 1.62 V, low               slow_cold_passives_low  1.2520 *  1.4959    1.5974    1.6979    +4.3 %
ff, 1.98 V, high              fast_hot_passives_high  0.7583    0.9540    1.0500    1.1522 *  -4.0 %
============================  ======================  ========  ========  ========  ========  ======

Every provisional code in ``crossings/crossings.toml`` held. Apart from the tt
part, each part sits 2.5 to 5.1 % from 1.2 GHz at 27 C, beyond the 2.5 %
centring that the start-error budget allows. The ss and ff parts are those of
ss_cold and ff_hot, whose codes were centred at -40 C and 85 C (Fatrill Loop
Figures, section 2), while the rule chooses at 27 C. The centre also falls as
the part warms. Code 3 of the ss part reads 1.1390 GHz at 27 C and 1.0851 GHz
at 85 C (``vco_free`` at slow_hot), about -0.08 % per degree.

3. Part Between Codes
=====================

The part between codes 0 and 1 is a fast part whose code 0 and code 1
centres at 27 C lie either side of 1.2 GHz in equal ratio, so that either
code leaves it half the widest step away. The rule then picks code 0, which
is the nearer in hertz.

The kit's continuous models write each process skew as the typical value
plus ``corner_factor`` times the skew of the chosen corner, so a part between
tt and ff is the ff corner with ``corner_factor`` between 0 and 1. That
parameter cannot be set through signoff. signoff writes the kit's switches,
``corner_factor`` among them, again after the deck's own parameters, and
ngspice keeps the last definition of a parameter. ``--at corner_factor`` is
refused because no deck uses it. A trial corner (not kept) that set
``corner_factor = 0.5`` as a corner parameter gave the free-running
frequencies of the full ff corner with low passives at 1.80 V (1.2545 GHz at
code 0 in ``vco_free``), and its deck held ``.param corner_factor=1`` after
the trial value.

The ``between_codes`` corner therefore sets the kit's 74 ``sw_`` parameters
of its ff transistor, low resistor and low capacitor files one by one. Each
is the kit's typical value plus ``fast_skew`` times the kit's skew, so
``fast_skew`` stands in for ``corner_factor`` (0 is tt with nominal
passives, 1 is ff with low passives). Each expression carries a zero
``AGAUSS`` term, because ngspice evaluates parameters that hold a random
function after the plain ones, and a plain override then loses to the kit's
own line wherever that line has a Monte Carlo term (the poly sheet
resistance among them). In scratch operating-point runs of single devices,
the form with the zero term reproduced ``corner_factor = 0.5`` in the nfet,
pfet, poly resistor and MIM capacitor, and the plain form left the resistor
at its ff value.

Both ends were checked against the kit's own corners with ``amp_ac`` at
commit b6f56af. Each pair below agrees in every figure that the bench
prints.

==============================================  ============  ===========  =======  ==========
Run                                             Level (V)     Supply (uA)  Gain     Pole (MHz)
==============================================  ============  ===========  =======  ==========
``between_codes -D fast_skew=0``                1.2795        317.26       10.159   770.51
``typical_hot --at temp=27`` (tt, nominal)      1.2795        317.26       10.159   770.51
``between_codes -D fast_skew=1``                1.3137        354.86       9.4186   936.95
``fast_cold --at vdd=1.8 --at temp=27`` (ff)    1.3137        354.86       9.4186   936.95
==============================================  ============  ===========  =======  ==========

The frequency moves with the skew. ``vco_free`` at 27 C gave code 0 and code 1
centres of 0.9465 and 1.1994 GHz for the tt part, which the check above shows
to be ``fast_skew = 0``, then 1.0643 and 1.3434 GHz at 0.43 and 1.2545 and
1.5777 GHz at 1 (both at commit fd5fe30). The last pair equals the trial corner
above, which shows that ``corner_factor`` had no effect there. The part was
placed at 0.443 by interpolating the logarithm of frequency, and reads 1.0681
and 1.3482 GHz there, whose geometric mean is 1.2000 GHz.

4. Results
==========

The wake figures below come from ``make crossings`` at commit 17af6fa, whose
first call is ``signoff sim crossings/crossings.toml wake --corner <all eight>
--samples 0 -j 2 --at fref=1.2e9,1.14e9,1.26e9 --at full=0 --out
build/crossings``, on the schematic with every block biased by the macro's
``bias`` cell and the 0.6 V input. The VCO centres come from the make target's
``vco_free`` call at commit b6f56af, which was stopped after two crossings, the
hold-off figures from the run named in section 6, and the loop figures from
``signoff sim crossings/crossings.toml loop_ac --corner
between_codes,slow_hot,typical_cold,fast_cold --samples 0 -j 2`` at the same
commit. The circuits and benches are the same at both commits. Each wake run
lasts 280 ns, the static figure is read over the 40 ns before the input step,
and "none" marks a figure that the run could not give.

===========================  =========  ========  =========  ============  =============  ============  ============  ===========  =============
Figure                       Limit      slow_hot  fast_cold  fast_hot_low  passives_high  passives_low  typical_cold  typical_hot  between_codes
===========================  =========  ========  =========  ============  =============  ============  ============  ===========  =============
Locked, 1.14 GHz             min 1      1         1          1             1              1             1             1            1
Ready (ns), 1.14 GHz         max 150    93.0      83.0       143.0         93.0           93.0          93.0          93.0         83.0
Settling (ps), 1.14 GHz      max 30     11.6      1.6        0.3           3.1            1.3           3.7           0.6          2.0
Static error (ps), 1.14 GHz  -15 to 15  2.9       -2.3       -3.3          -1.4           -3.0          -2.9          1.0          4.8
Swing (mV), 1.14 GHz         min 300    563       950        529           776            830           862           751          796
Overshoot (%), 1.14 GHz      max 25     8.7       24.1       16.3          19.5           16.2          23.9          14.0         19.1
Locked, 1.2 GHz              min 1      0         1          1             1              1             1             1            1
Ready (ns), 1.2 GHz          max 150    none      83.0       103.0         93.1           83.0          83.0          93.1         113.0
Settling (ps), 1.2 GHz       max 30     none      1.0        0.2           4.0            0.7           2.2           0.7          5.8
Static error (ps), 1.2 GHz   -15 to 15  53.4      -0.9       2.8           1.7            -1.0          -1.5          3.4          6.5
Swing (mV), 1.2 GHz          min 300    594       943        502           751            812           848           724          776
Overshoot (%), 1.2 GHz       max 25     554.2     26.3       16.7          21.4           17.0          25.3          14.4         20.7
Locked, 1.26 GHz             min 1      0         1          1             1              1             1             1            0
Ready (ns), 1.26 GHz         max 150    none      73.0       103.0         103.0          73.0          83.1          123.0        none
Settling (ps), 1.26 GHz      max 30     none      0.3        1.5           10.4           0.3           0.7           4.5          none
Static error (ps), 1.26 GHz  -15 to 15  -19.9     1.2        7.1           3.7            2.3           1.6           5.7          32.9
Swing (mV), 1.26 GHz         min 300    601       935        476           726            793           833           695          829
Overshoot (%), 1.26 GHz      max 25     627.7     27.9       17.0          23.4           18.0          27.2          15.0         561.4
Input stress (V), 1.2 GHz    max 1.98   1.46      1.78       1.46          1.62           1.61          1.62          1.62         1.62
Power (mW), 1.2 GHz                     9.4       18.0       11.6          11.5           15.2          13.2          12.9         13.7
VCO centre, own code (GHz)              1.0851    not run    not run       not run        not run       not run       not run      1.0681
DC loop gain K (GHz/rad)                2.74      7.35       not run       not run        not run       6.71          not run      3.79
Crossover (MHz)                         49.3      130.4      not run       not run        not run       114.5         not run      69.5
Phase margin (deg)                      71.5      55.9       not run       not run        not run       58.2          not run      66.7
Lock-in (MHz)                           55.4      157.6      not run       not run        not run       136.5         not run      80.6
Hold-off (ns)                12 to 20   20.5      11.2       15.0          18.6           12.3          13.3          17.8         14.2
Ready cleared by a slip      min 1      1         1          1             1              1             1             1            1
===========================  =========  ========  =========  ============  =============  ============  ============  ===========  =============

The centre of ``vco_free`` is the crossing's own code at its own supply and
temperature. The bench reads eight periods between 45 and 57 ns, so it
cannot measure below about 0.7 GHz. That left code 0 of slow_hot and the
low end of the fine range of slow_hot and between_codes unmeasured. signoff
voids a run with such a failed measurement (it did so for the trial at
``fast_skew = 0.43``), and the centres in the table were printed before it.

5. Failing Cases
================

No circuit was changed in this work, so each case below stands as found.

The start error below is the distance from the input to the crossing's
centre at its code and temperature, from ``vco_free``. The frequency that
the VCO reached during a wake run was taken from that run's ``wake.dat``
as the mean rate of its output edges over 20 ns windows (an analysis made
for this section, not a bench figure).

1. slow_hot does not lock at 1.2 or 1.26 GHz within the 280 ns run, so
   ``locks``, ``lock_range``, ``ready_time``, ``static_phase``,
   ``static_phase_range`` and ``loop_step`` fail there. Code 3 of this part
   centres 1.0851 GHz at 85 C, so the start error is 115 MHz at 1.2 GHz and
   175 MHz at 1.26 GHz, against a lock-in of 55.4 MHz from ``loop_ac``. The
   lock-in is the lowest of the crossings run, because K falls to
   2.74 GHz/rad (the loop budget asks for 3 GHz/rad or more) and the
   crossover to 49 MHz. The start error exceeds the lock-in by 60 MHz at
   1.2 GHz and 119 MHz at 1.26 GHz. The loop then acquires by slipping
   cycles, and too slowly. At 1.2 GHz the VCO ran 113 MHz below the input
   at 40 ns and 46 MHz below at 260 ns. At 1.26 GHz it ran 172 MHz below at
   40 ns and 158 MHz below at 260 ns. At 1.14 GHz (55 MHz of start error)
   it locks, with ``ready`` at 93 ns. At 1.2 GHz the whole start error
   comes from the code, because the ss part is already 5.1 % slow at 27 C,
   where its code is chosen, and a further 4.7 % slower at 85 C.

2. between_codes does not lock at 1.26 GHz, so ``lock_range``,
   ``ready_time``, ``static_phase_range`` and ``loop_step`` fail there.
   Code 0 centres 1.0681 GHz, so the start error is 192 MHz, against a
   lock-in of 80.6 MHz from ``loop_ac``. It exceeds the lock-in by
   111 MHz. The largest start error that pulled in within the run is the
   same part's at 1.2 GHz (132 MHz, 51 MHz beyond the lock-in). There the
   VCO held 78 MHz below the input from 40 to 80 ns, slipped into lock and
   raised ``ready`` at 113 ns. At 1.26 GHz the VCO ran 188 MHz below the
   input at 60 to 80 ns and was still 109 MHz below at 260 ns, so the start
   error exceeds the demonstrated pull-in by at least 60 MHz (45 %). At
   1.14 GHz (72 MHz of start error) the part locks with ``ready`` at 83 ns.
   A frequency-aided acquisition is the fix foreseen for this case.

3. The step overshoot exceeds the 25 % of ``loop_step`` at both cold
   crossings. fast_cold reads 26.3 % at 1.2 GHz and 27.9 % at 1.26 GHz,
   and typical_cold 25.3 % and 27.2 %. The overshoot rises with the input
   frequency at every crossing that locks (typical_cold 23.9, 25.3 and
   27.2 % at 1.14, 1.2 and 1.26 GHz), and stays between 14 and 24 % at the
   warm ones. ``loop_ac`` gives 58.2 degrees of margin at a 114.5 MHz
   crossover at typical_cold and 55.9 degrees at 130.4 MHz at fast_cold,
   against 65.1 degrees at 79.6 MHz at tt (Fatrill Loop Figures,
   section 1). The detector gain rises to 1.04 and 1.13 V/rad (0.87 at tt),
   the amplifier gain to 11.4 and 11.0, and Kvco to 567 and 589 MHz/V, so K
   reaches 6.7 and 7.3 GHz/rad, 1.5 and 1.65 times that of tt. The margin
   budget placed the highest crossover at ss_cold, and it does not cover tt
   and ff transistors at -40 C. The crossover against the detector's delay
   and the control poles limits the case. Holding the detector gain over
   temperature, or budgeting the margin at -40 C for every process, would
   address it.

4. The hold-off misses its 12 to 20 ns window (``holdoff_window``) at two
   crossings, reading 20.5 ns at slow_hot and 11.2 ns at fast_cold. It
   grows with temperature (13.3 ns at typical_cold and 17.8 ns at
   typical_hot) and with slow process and high passives. The refill through
   the poly resistor against the skewed inverter's trip was centred over the
   sign-off corners, where slow process comes with cold and fast process
   with hot. At slow_hot and fast_cold the temperature drift adds to the
   process spread instead. The window against that combined drift limits
   the case, and the hold-off's temperature drift is the part left to
   compensate.

Two more figures sit close to a limit. fast_hot_low raises ``ready`` at
143 ns at 1.14 GHz, 7 ns inside the 150 ns limit, after the VCO started
59 MHz above the input and slipped until about 100 ns. fast_cold draws
18.0 mW at 1.98 V and -40 C. The 18 mW row holds at the typical corner
alone, so this is not a failure.

6. Runs Not Made
================

The runs below were not made, because the machine was shared and at most
two simulations ran at a time. They stay open before the corners can count
as closed.

* ``no_input``, ``bias``, ``amp_ac`` and ``pd_curve`` at every crossing,
  and ``shaper_duty`` at 50 % input duty (the make target's last two
  calls). The stuck-input rows, the reference start-up and loop margin, the
  detector's headroom and the shaped duty are therefore not checked at the
  crossings. ``holdoff`` ran on its own with ``signoff sim
  crossings/crossings.toml holdoff --corner <all eight> --samples 0 -j 2``
  at commit b6f56af.
* ``vco_free`` at fast_cold, fast_hot_low, passives_high, passives_low,
  typical_cold and typical_hot at their own temperatures (section 2 gives
  them at 27 C), and ``loop_ac`` at fast_hot_low, passives_high,
  passives_low and typical_hot.
* ``wake`` with the rail-to-rail input (``full = 1``), and the ``ripple``
  and ``sleep`` benches, at every crossing.
* Mismatch samples at any crossing.

7. Rerun on the Drawn Core
==========================

The wake call of ``make crossings`` was rerun at commit 5928db4, with the
VCO core, the detector halves, the lock latch and the output buffer each
simulated from its merged extraction, the amplifier's wake fix and the
final shaper, and the crossing codes of section 2 (not re-derived on the
drawn core). The table below gives its figures; "none" marks a figure
that the run could not give.

============================  ========  =========  ============  =============  ============  ============  ===========  =============
Figure                        slow_hot  fast_cold  fast_hot_low  passives_high  passives_low  typical_cold  typical_hot  between_codes
============================  ========  =========  ============  =============  ============  ============  ===========  =============
Locked, 1.14 GHz              0         1          0             1              0             1             0            1            
Ready (ns), 1.14 GHz          none      103.1      none          93.0           203.1         123.0         none         83.0         
Settling (ps), 1.14 GHz       none      0.4        none          2.1            none          0.8           none         3.1          
Static error (ps), 1.14 GHz   33.9      1.4        3.7           3.1            -4.4          1.1           3.2          6.3          
Swing (mV), 1.14 GHz          361       910        383           591            680           751           533          652          
Overshoot (%), 1.14 GHz       615.6     23.0       15.5          10.6           13.7          20.3          11.8         13.8         
Control CM low (V), 1.14 GHz  1.07      1.42       0.97          1.30           1.09          1.29          1.20         1.20         
Locked, 1.2 GHz               0         1          0             1              1             1             0            1            
Ready (ns), 1.2 GHz           none      103.0      none          123.0          133.0         93.1          none         143.0        
Settling (ps), 1.2 GHz        none      0.5        none          2.0            0.2           3.5           none         0.3          
Static error (ps), 1.2 GHz    14.9      2.5        5.2           5.5            0.9           2.5           7.3          8.5          
Swing (mV), 1.2 GHz           365       894        357           557            650           724           500          621          
Overshoot (%), 1.2 GHz        703.9     24.4       15.9          10.0           13.8          21.2          11.8         13.5         
Control CM low (V), 1.2 GHz   1.07      1.42       0.97          1.30           1.09          1.29          1.19         1.20         
Locked, 1.26 GHz              0         1          0             0              1             1             0            0            
Ready (ns), 1.26 GHz          none      83.1       none          none           93.0          73.0          none         none         
Settling (ps), 1.26 GHz       none      1.0        none          none           0.4           1.8           none         none         
Static error (ps), 1.26 GHz   -29.2     3.5        80.5          11.1           3.2           3.7           44.5         27.1         
Swing (mV), 1.26 GHz          366       875        349           523            619           695           527          679          
Overshoot (%), 1.26 GHz       625.5     25.4       289.2         12.4           14.2          21.6          596.9        502.1        
Control CM low (V), 1.26 GHz  1.07      1.42       0.97          1.30           1.09          1.29          1.20         1.20         
============================  ========  =========  ============  =============  ============  ============  ===========  =============

These figures do not stand for the circuit that CI signs off. The lock
latch's extraction stopped the latch sampling at typical_hot and
fast_hot_low (design note 10.4), so ``ready`` never rose there although the
loop locked (static error 3 to 7 ps, overshoot 12 to 16 %), and the loop
benches have since gone back to the latch's schematic. The crossings were
not rerun after that, nor after the mismatch resizing and the bias cell's
changes, and the block benches' crossing calls of that run were stopped
before they finished. slow_hot again failed to lock at every frequency and
between_codes at 1.26 GHz, as in section 4.

8. Loop Attempts
================

The three loop cases of section 5 (slow_hot, the part between codes at
1.26 GHz and the step overshoot at -40 C) and the lock-in at the sign-off
corners share the filter's R2 and C1. The lock-in is about the crossover
times the detector curve's peak over its slope, and the crossover is
proportional to the detector current times R2, so it rises and falls
together with the overshoot at -40 C. Beyond the lock-in the loop pulls in
through slips. The mean of the beat charges C1, so at a given crossover the
frequency moves at a rate proportional to the crossover times the filter
zero and inversely to the start error. The time to pull in then grows with
the square of the start error. R1 drops out, because a larger R1 raises K
and the filter's slow pole together. The zero is held between 5 and
13 MHz by the ``filter_zero`` row, and it sat at 10.2 MHz at ff_hot, so it
leaves little room.

Three attempts were made on R2 and C1 alone, each from the circuit
of commit 2ab0d30. The detector current and the amplifier were not changed, because
each scales the crossover at every corner as R2 does, and the detector
current also moves the drop across R1 and the mean-current source's margin
(0.024 V at ff_hot). The attempts are listed below.

=======  ========  =================================  ============================================
Attempt  Commit    Change (each side)                 Reason
=======  ========  =================================  ============================================
base     2ab0d30   R2 1.2 kohm (l=2.52), C1 units     circuit before the attempts
                   4.15 pF (45.5 um)
1        cd4428e   R2 1.6 kohm (l=3.82), C1 units     lock-in of 99 MHz at ff_hot (crossover
                   2.56 pF (35.75 um)                 times 1.32) with the zero raised by 1.2,
                                                      about 2.2 times the pull-in rate
2        505a2bc   R2 1.0 kohm (l=1.96), C1           crossover times 0.85 for about 4 degrees
                   unchanged                          more margin at fast_cold, zero raised by
                                                      1.18 to recover part of the pull-in rate
3        8e0ce27   R2 1.0 kohm (l=1.96), C1 units     attempt 2 with the zero back near 8 MHz,
                   4.9 pF (49.4 um)                   to test the overshoot against the zero
=======  ========  =================================  ============================================

The loop figures below come from ``signoff sim signoff/fatrill.toml loop_ac
pd_curve --corner tt,ss_cold,ff_hot -j 2`` at each attempt's commit, on the
schematic except the drawn VCO core, detector halves and output buffer. The
lock-in is ``loop_ac``'s, the zero ``pd_curve``'s.

===============================  ==================  ==================  ==================  ==================
Figure (tt / ss_cold / ff_hot)   base                1                   2                   3
===============================  ==================  ==================  ==================  ==================
Crossover (MHz)                  78.5 / 91.4 / 66.6  103 / 119 / 88.2    67.3 / 78.5 / 57.4  67.2 / 78.5 / 57.1
Phase margin (deg)               66.8 / 64.6 / 67.3  57.2 / 52.5 / 60.3  68.2 / 67.6 / 67.0  70.1 / 69.3 / 69.2
Lock-in (MHz)                    87.4 / 104 / 73.6   115 / 136 / 97.5    74.9 / 89.0 / 63.4  74.8 / 89.0 / 63.1
Filter zero (MHz)                8.11 / 6.66 / 10.2  9.78 / 8.07 / 12.2  9.49 / 7.78 / 11.9  8.07 / 6.61 / 10.2
===============================  ==================  ==================  ==================  ==================

K (4.38, 5.44 and 3.28 GHz/rad) and the control poles do not change with
R2 and C1.

The crossing figures below come from ``signoff sim crossings/crossings.toml
wake --corner slow_hot,between_codes,fast_cold,typical_cold --samples 0
--at fref=1.2e9,1.26e9 --at full=0 -j 2`` at each attempt's commit, with the
same blocks drawn. The base rows (commit 2ab0d30) differ from section 4, which was run
before the core and the detector halves were drawn. "none" marks a figure
that the run could not give. The bench's overshoot in a run that did not
lock (345 to 723 %) is not a step response, and it is also given as none.

========================  =======  ======  ==========  ===========  =============
Crossing, input           Attempt  Locked  Ready (ns)  Static (ps)  Overshoot (%)
========================  =======  ======  ==========  ===========  =============
slow_hot, 1.2 GHz         base     0       none        -10.7        none
                          1        0       none        37.6         none
                          2        0       none        -26.6        none
                          3        0       none        -16.8        none
slow_hot, 1.26 GHz        base     0       none        -28.0        none
                          1        0       none        -20.0        none
                          2        0       none        -27.0        none
                          3        0       none        -24.5        none
between_codes, 1.2 GHz    base     1       93.1        8.1          15.0
                          1        1       73.0        8.1          25.9
                          2        1       103.0       8.1          15.8
                          3        1       123.0       8.2          13.3
between_codes, 1.26 GHz   base     0       none        65.4         none
                          1        1       183.1       13.0         27.3
                          2        0       none        32.3         none
                          3        0       none        31.5         none
fast_cold, 1.2 GHz        base     1       83.0        3.1          24.7
                          1        1       83.0        3.1          34.3
                          2        1       83.0        3.1          20.9
                          3        1       93.1        3.1          19.2
fast_cold, 1.26 GHz       base     1       73.0        4.1          26.7
                          1        1       73.0        4.1          35.7
                          2        1       73.0        4.1          22.6
                          3        1       73.0        4.1          20.8
typical_cold, 1.2 GHz     base     1       93.1        2.6          22.9
                          1        1       83.0        2.6          36.8
                          2        1       93.1        2.6          19.7
                          3        1       93.1        2.6          18.0
typical_cold, 1.26 GHz    base     1       83.1        3.6          23.4
                          1        1       83.1        3.6          37.6
                          2        1       83.1        3.6          19.1
                          3        1       83.1        3.6          17.5
========================  =======  ======  ==========  ===========  =============

The sign-off corners were run for attempt 2 alone, with ``signoff sim
signoff/fatrill.toml wake --corner tt,ss_cold,ff_hot --samples 0 --at
fref=1.14e9,1.2e9,1.26e9 --at full=0 -j 2`` and ``signoff sim
signoff/fatrill.toml ripple --corner ss_cold`` at commit 505a2bc. Every row
of those benches is met, as listed below.

========  ===========  ======  ==========  ===========  =============  ===========
Corner    Input (GHz)  Locked  Ready (ns)  Static (ps)  Overshoot (%)  Settle (ps)
========  ===========  ======  ==========  ===========  =============  ===========
tt        1.14         1       103.1       1.4          12.9           1.0
tt        1.2          1       83.0        3.2          13.6           0.1
tt        1.26         1       93.0        5.3          14.1           0.1
ss_cold   1.14         1       113.1       -2.0         11.6           2.4
ss_cold   1.2          1       83.0        1.8          12.7           1.3
ss_cold   1.26         1       93.0        3.6          14.0           4.3
ff_hot    1.14         1       93.0        2.6          16.3           0.1
ff_hot    1.2          1       73.0        4.8          16.9           0.3
ff_hot    1.26         1       83.1        7.2          17.2           0.2
========  ===========  ======  ==========  ===========  =============  ===========

``ripple_tie`` reads 17.6 ps at ss_cold against 20 ps (16.1 ps in the CI
run of commit 26af92f). The sign-off wake and ripple runs were not
made for attempts 1 and 3, nor for the circuit before the attempts.

The frequency that the VCO reached in each run was taken from ``wake.dat``
as in section 5. The findings of the attempts are listed below.

1. Attempt 1 pulled the part between codes in at 1.26 GHz. Its VCO ran
   155 MHz below the input from 40 to 60 ns and 19 MHz below from 140 to
   160 ns, and ``lock_ns`` read 143 ns, but ``ready`` rose at 183 ns
   against 150 ns. Before the attempts the same part still ran
   94 MHz below from 220 to 240 ns, and with attempts 2 and 3 77 and
   103 MHz below from 260 to 280 ns. The lock-in reached 97.5 MHz at ff_hot, near the
   plan's 99 MHz, but the step overshoot rose to 34.3 to 37.6 % at both
   cold crossings (25.9 % for the part between codes at 1.2 GHz) and the
   margin at ss_cold fell to 52.5 degrees. The
   crossover that the lock-in needs is therefore out of reach while the
   loop's gain rises by 1.5 to 1.65 at -40 C.
2. Attempt 2 met the 25 % of ``loop_step`` at both cold crossings
   (at most 22.6 %, from 26.7 %) and every row of the sign-off wake at tt,
   ss_cold and ff_hot. The lock-in fell to 74.9 MHz at tt and 63.4 MHz at
   ff_hot, further below the plan's 99 MHz, and the part between codes at
   1.2 GHz raised ``ready`` 10 ns later (103 ns). The sign-off corners
   still lock at 1.14 and 1.26 GHz, because their codes centre 1.2 GHz
   within 0.5 % (Fatrill Loop Figures, section 2).
3. Attempt 3 gained about 2 degrees of margin over attempt 2 at every
   corner and lowered the cold overshoot to 17.5 to 20.8 %, but the part
   between codes at 1.2 GHz raised ``ready`` at 123 ns (93 ns before the
   attempts), because the lower zero slows the pull-in. At a given
   crossover the zero trades the overshoot against the pull-in, and the
   ``filter_zero`` row bounds it on both sides.
4. slow_hot did not lock at 1.2 or 1.26 GHz in any attempt, and its VCO
   ran at 1.063 to 1.086 GHz from 40 to 280 ns in every run, whatever the
   input and the attempt. Attempt 1, with about twice the pull-in rate,
   moved it no faster. ``signoff sim crossings/crossings.toml vco_free
   --corner slow_hot --samples 0`` at commit 505a2bc puts code 3 at
   1.0652 GHz on the drawn core, so the start error is 135 and 195 MHz,
   and the fine range spans 0.702 to 1.659 GHz, so the range does not
   stop the pull-in. The same run reads a VCO swing of 206 mV, while
   ``loop_ac`` and ``pd_curve`` drive the detector with 0.3 V steps, so the
   55.4 MHz of lock-in of section 4 may overstate the detector's gain at
   this crossing. That was not run further. The loop's mean drive in the
   beat stays near zero there, and no size of R2 or C1 changes that.

Attempt 2 closes the step overshoot at -40 C, at the cost of lock-in. The part between codes at 1.26 GHz and slow_hot at 1.2 and
1.26 GHz are out of reach of the loop's sizes. The first needs a crossover
that the cold margin forbids, or a zero above the ``filter_zero`` row, and
the second does not respond to the loop at all. Both need the
frequency-aided acquisition named as the fix in the architecture (Fatrill
Architecture, section 4), which is a new block. The plan's 99 MHz of
lock-in at tt and ff_hot cannot be met together with the 25 % overshoot
at -40 C while the detector, amplifier and tuning gains rise together in
the cold. The circuit keeps its first sizes (R2 1.2 kohm, C1 units of
4.15 pF): attempt 2 would trade one failing case at -40 C for lower lock-in
at every corner, and the rerun of section 9 finds more crossings limited by
lock-in (slow_hot, between_codes, typical_hot and fast_hot_low at 1.26 GHz,
and the late ``ready`` at 1.14 GHz) than by overshoot (fast_cold).

9. Rerun on the Final Circuits
==============================

The wake call of ``make crossings`` was rerun at commit 43750f4, with the
VCO core, the detector halves and the output buffer from their merged
extractions, the bias cell and the lock latch from their schematics, the
lock detector with its synchronised release, the hold-off of design note
4.7, and the codes of section 2 (``make crossings CROSSING_JOBS=3``). The
table below gives its figures. "none" marks a figure that the run could not
give.

==============================  =========  =========  ============  =============  ============  ============  ===========  =============
Figure                          slow_hot   fast_cold  fast_hot_low  passives_high  passives_low  typical_cold  typical_hot  between_codes
==============================  =========  =========  ============  =============  ============  ============  ===========  =============
Locked, 1.14 GHz                0          1          1             1              1             1             1            1
Ready (ns), 1.14 GHz            none       83.0       173.0         93.0           163.1         93.0          93.0         83.0
Settling (ps), 1.14 GHz         none       1.9        0.6           1.0            0.2           4.0           0.9          3.3
Static error (ps), 1.14 GHz     78.6       2.0        -2.4          3.2            -1.7          1.2           2.9          6.0
Swing (mV), 1.14 GHz            403        931        418           647            727           793           587          700
Overshoot (%), 1.14 GHz         728.5      22.7       16.5          13.5           14.2          21.3          11.8         15.1
Control CM low (V), 1.14 GHz    1.09       1.39       0.98          1.30           1.10          1.29          1.20         1.20
Locked, 1.2 GHz                 0          1          1             1              1             1             1            1
Ready (ns), 1.2 GHz             none       83.0       83.0          93.1           103.0         93.1          83.0         93.1
Settling (ps), 1.2 GHz          none       1.8        0.9           8.4            0.9           3.0           3.0          4.1
Static error (ps), 1.2 GHz      -9.4       3.1        4.6           5.3            0.8           2.6           6.4          8.1
Swing (mV), 1.2 GHz             409        918        391           614            699           769           554          671
Overshoot (%), 1.2 GHz          723.0      24.7       16.5          13.0           14.1          22.9          12.0         15.0
Control CM low (V), 1.2 GHz     1.09       1.39       0.98          1.30           1.10          1.29          1.20         1.20
Locked, 1.26 GHz                0          1          0             1              1             1             0            0
Ready (ns), 1.26 GHz            none       83.1       none          143.0          83.1          83.1          none         none
Settling (ps), 1.26 GHz         none       0.9        none          7.1            1.1           0.6           none         none
Static error (ps), 1.26 GHz     -26.1      4.1        107.6         9.1            2.9           3.6           49.4         51.3
Swing (mV), 1.26 GHz            409        904        393           581            670           744           587          728
Overshoot (%), 1.26 GHz         592.0      26.7       449.7         12.7           13.8          23.4          576.0        488.6
Control CM low (V), 1.26 GHz    1.09       1.39       0.98          1.30           1.10          1.29          1.20         1.20
==============================  =========  =========  ============  =============  ============  ============  ===========  =============

Every crossing but slow_hot locks at 1.2 GHz, and fast_cold,
passives_high, passives_low and typical_cold lock at all three frequencies.
The free-running centre at each crossing's own temperature and the loop's
crossover come from the same target's ``vco_free`` and ``loop_ac`` calls
at that commit. The cases below fail.

1. slow_hot locks at none of the three frequencies (it locked at 1.14 GHz
   in section 4), so every wake row fails there. Its code centres
   1.065 GHz at 85 C, so the start error is 75, 135 and 195 MHz, against a
   crossover of 44.9 MHz (K 2.50 GHz/rad), the lowest of the crossings.

2. between_codes, typical_hot and fast_hot_low do not lock at 1.26 GHz.
   Their centres are 1.092, 1.140 and 1.193 GHz, so they start 168, 120 and
   67 MHz off, against crossovers of 70.3, 58.2 and 43.9 MHz. This is the
   limit of case 2 of section 5, met by more parts once the temperature and
   the low supply move the centre.

3. fast_hot_low raises ``ready`` at 173 ns at 1.14 GHz (53 MHz of start
   error at its 43.9 MHz crossover) and passives_low at 163 ns (centre
   1.269 GHz, 129 MHz of start error), over the 150 ns of ``ready_time``,
   after acquiring by slipping cycles. fast_hot_low's control common mode
   falls to 0.98 V at wake, under the 1.0 V of ``control_cm_wake``.

4. The step overshoot at fast_cold is 24.7 % at 1.2 GHz and 26.7 % at
   1.26 GHz, over the 25 % of ``loop_step`` at the top of the range
   (case 3), with a crossover of 131.5 MHz at 58.6 degrees. typical_cold
   now reads 23.4 % at most (113.7 MHz, 60.8 degrees).

After this rerun the error amplifier's PMOS sources were raised to lift
the control common mode (design note 5.12). fast_hot_low alone was rerun
with that change (``signoff sim crossings/crossings.toml wake --corner
fast_hot_low --samples 0 --at fref=1.14e9,1.2e9,1.26e9 --at full=0``): its
lowest control common mode is 1.021 V, it still does not lock at
1.26 GHz, and ``ready`` comes at 183 ns at 1.14 GHz and 83 ns at 1.2 GHz.
The other crossings were not rerun with it.

The block calls of the same target ran at every crossing this time. Every
block row they feed is met there: reference start-up 30.0 to 38.0 ns,
current 16.0 uA or more and loop margin 49.8 degrees or more (``bias``),
hold-off 13.9 to 18.4 ns with the slip clearing ``ready`` (``holdoff``), no
``ready`` with a stuck input and no ``lock_ind`` with the VCO stopped
(``no_input``), filter zero 6.3 to 10.7 MHz (``pd_curve``), and shaped duty
error 0.21 % at most with 50.9 degrees or more of duty-loop margin
(``shaper_duty`` at 50 % input duty). Case 4 of section 5 is therefore
mended. The runs of section 6 that are still not made are the rail-to-rail
wake, ``ripple``, ``sleep`` and mismatch at the crossings.

The three loop attempts of section 8 were also run at the crossings that
are limited by lock-in in this rerun (``signoff sim crossings/crossings.toml
wake --corner typical_hot,fast_hot_low,passives_low --samples 0 --at
fref=1.14e9,1.26e9 --at full=0`` on commit 4b4cf20 with each attempt's
``cells/xor_pd.spice``). The table gives ``ready`` in ns, or "no lock".

=============================  ====================  ===============  ======================
Case                           Attempt 1 (R2 1.6k,   Attempt 2        Attempt 3 (R2 1.0k,
                               C1 2.56 pF units)     (R2 1.0k)        C1 4.9 pF units)
=============================  ====================  ===============  ======================
typical_hot, 1.14 GHz          83.0                  93.0             93.0
typical_hot, 1.26 GHz          193.0                 no lock          no lock
fast_hot_low, 1.14 GHz         123.0                 no lock (193.1)  no lock (213.1)
fast_hot_low, 1.26 GHz         173.0                 no lock          no lock
passives_low, 1.14 GHz         123.0                 193.1            193.1
passives_low, 1.26 GHz         83.1                  83.1             83.1
=============================  ====================  ===============  ======================

Attempt 1 brings passives_low and fast_hot_low at 1.14 GHz inside 150 ns
and locks typical_hot and fast_hot_low at 1.26 GHz, but ``ready`` comes at
193 and 173 ns there, and the same sizes give 34 to 38 % of step overshoot
at -40 C (section 8). The lower crossover of attempts 2 and 3 loses lock at
fast_hot_low. No size of R2 and C1 brings these cases inside the
specification, and they wait for the frequency-aided acquisition.

10. Passives against the Transistors
====================================

Two parts combine the passives with the opposite MOS corner:
``slow_cold_passives_low`` (ss, 1.62 V, -40 C, resistors and capacitors
low) and ``fast_hot_passives_high`` (ff, 1.98 V, 85 C, high). By the rule
of section 2 they take codes 0 and 3. Every call of ``make crossings`` was
run for them at commit 2e8ab23, on the circuits of section 9 (the VCO core,
the detector halves and the output buffer from their merged extractions)
with the 0.6 V input and 280 ns wake runs. The figures are listed below.

======================================  =======================  =======================
Figure                                  slow_cold_passives_low   fast_hot_passives_high
======================================  =======================  =======================
Code, centre at 27 C (GHz)              0, 1.2520                3, 1.1522
Centre at own temperature (GHz)         1.3261                   1.0970
DC loop gain K (GHz/rad)                4.84                     4.02
Crossover (MHz), margin (deg)           82.1, 64.8               75.6, 68.4
Lock-in from the detector curve (MHz)   94.1                     82.9
Locked at 1.14, 1.2, 1.26 GHz           no, yes, yes             yes, yes, no
Ready (ns), 1.14, 1.2, 1.26 GHz         none, 143.0, 103.1       93.0, 153.0, none
Static error (ps), worst locked         -3.6                     14.2
Overshoot (%), worst locked             15.4                     14.4
Swing (mV), least                       602                      639
Control CM low (V)                      0.899                    1.263
Input stress (V)                        1.44                     1.79
Reference start-up (ns)                 39.2                     37.1
Reference loop margin (deg)             56.5                     64.6
Hold-off (ns)                           13.9                     19.2
Filter zero (MHz)                       10.9                     6.2
Shaped duty error (%), 50 % input       0.45                     0.25
Duty-loop margin (deg)                  61.1                     39.7
======================================  =======================  =======================

The stuck-input, stopped-VCO and slip rows of ``no_input`` and
``holdoff`` are met at both. The cases below fail.

1. ``slow_cold_passives_low`` does not lock at 1.14 GHz, so every wake row
   fails there. It starts 186 MHz above the input against 94 MHz of
   lock-in, and its VCO ran at 1.319 GHz from 60 to 80 ns and 1.176 GHz
   from 260 to 280 ns (edge rate in ``wake.dat``, as in section 5).
2. ``fast_hot_passives_high`` does not lock at 1.26 GHz (start error
   163 MHz, VCO from 1.097 to 1.140 GHz over the same windows) and raises
   ``ready`` at 153 ns at 1.2 GHz.
3. The control common mode of ``slow_cold_passives_low`` falls to 0.899 V
   at wake, under the 1.0 V of ``control_cm_wake``. ``nbias`` overshoots to
   1.04 V about 15 ns after ``en`` (0.92 V settled), the filter's common
   mode dips to 1.03 V and the amplifier's output follows 5 ns later.
4. The shaper's duty loop has 39.7 degrees of margin at
   ``fast_hot_passives_high`` (unity gain at 59.2 MHz), under the 45
   degrees of ``duty_loop_margin``.

Cases 1 and 2 come from the temperature drift of the free-running centre,
which a code chosen at 27 C cannot follow. Each part shares its 27 C
centre with the part of a sign-off corner (``vco_free --at temp=27`` at
the same commit): code 0 centres 1.2520 GHz here and 1.2529 GHz for the ff
part with low passives at 1.98 V (ff_hot), and code 3 centres 1.1522 GHz
here and 1.1272 GHz for the ss part with high passives at 1.62 V
(ss_cold). The rule gives each pair one code, but at their temperatures
the pairs sit 10.8 and 9.6 % apart (1.3261 against 1.1972 GHz, and
1.2022 against 1.0970 GHz). One code serves all three input frequencies
only where its centre lies within the lock-in of both 1.14 and 1.26 GHz,
which is 1.166 to 1.234 GHz for 94 MHz of lock-in. The sign-off corners
pair slow transistors with high passives in the cold and fast ones with
low passives in the heat, so there the drift offsets the passives'
spread, and here the two add. The centre moves about -0.09 % per degree
(code 1 at tt reads 1.2736, 1.2004 and 1.1387 GHz at -40, 27 and 85 C),
and about half of that is the poly's own temperature coefficient (1.2383,
1.1990 and 1.1628 GHz with it set to zero in a scratch run). The attempts
on these cases are in the design notes (section 9.3). None is kept, and
the four cases stand open in ``signoff/pending``.
