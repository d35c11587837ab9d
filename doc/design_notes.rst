.. =============================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. =============================================================================

=====================
Fatrill Design Notes
=====================

Each design failure met while building the macro is kept here with its cause
and its fix. The figures name the bench and corner that showed them.

1. Reference
============

1.1 Netlist comments
--------------------
The first reference netlist would not load ("no .subckt only"). A comment
placed after a device with ``*`` is read by ngspice as more nodes and a model
name, because ``*`` starts a comment only at the start of a line. Inline
comments now start with ``$``.

1.2 Mirror headroom
-------------------
The first PMOS mirror (w=4 l=1) needed 1.5 V of source-gate voltage at 20 uA,
because pfet_01v8 has a threshold near 1 V. That leaves no headroom at 1.62 V.
The mirror is now w=8 l=0.5.

1.3 Tail gate load
------------------
The tails of the whole macro hang several picofarads on ``nbias``, which the
20 uA core alone charged in more than 100 ns. A 300 uA output branch into a
diode of the same density (w=30 l=1) now drives the line, and the reference
starts in 21 ns at tt (bias bench, schematic).

1.4 Current spread over corners
-------------------------------
The constant-gm core holds transconductance, not current. With the core
resistor at l=15 the unit mirror carried 7.8 uA at ss_cold, 17.3 uA at tt and
32.5 uA at ff_hot (bias bench). CML swings, which go as current times a poly
load, follow that spread, and with the core resistor at l=14 the whole loop
misses lock at ss_cold. Two other cores were tried in scratch operating-point
runs. A threshold-referenced core (a gate-source voltage across the resistor)
does not fit at 1.62 V, because the PMOS mirror's 1 V threshold and the NMOS
gate-source voltage stack above the supply. A constant-gm core with long
devices narrowed the spread to 0.66 to 1.30 of tt but no longer followed its
resistor, so it was not taken. The swing-regulated bias of notes 1.5 to 1.9
replaced it.

1.5 Core current with the replica loop
--------------------------------------
Once the constant-gm core was split from ``nbias`` to bias only the replica
loop's amplifier, it ran at about 46 uA a branch and the amplifier's tails
collapsed its PMOS loads (bias bench, tt). The core resistor was lengthened
to l=30, which gives about 9 uA a branch.

1.6 Driver for the replica loop
-------------------------------
An amplifier driving the gate of a PMOS source into the ``nbias`` diode
lost regulation at ss_cold (swing 0.485 V against 0.54 V), because the PMOS
needs its gate near 0.3 V at 1.62 V, below the NMOS pair's output range. The
amplifier now drives an NMOS whose current a 1:4 PMOS mirror feeds into the
``nbias`` diode.

1.7 Replica headroom at 1.62 V
------------------------------
A series resistor that matched the replica tail's drain to a ring tail's
held the sensed node above about 0.52 of vdd and slowed recovery from
overcurrent, and at ss_cold the amplifier's pair went into triode, which
cost loop gain and 3 % of swing. A short cascode on the swing tap now sets
the tail's drain, and the loop senses the drop over twelve ring load units
against 0.6 of vdd, which puts ten units at the ring's swing of a third of
vdd. Bleeds and larger tails were tried first and moved the swing by -8 to
-18 %.

1.8 Replica loop start-up and margin
------------------------------------
The first replica loop started in 69 ns at tt and 161 ns at ss_cold,
because the amplifier's output slewed about 0.9 V on a small
transconductance. A kick pulls the output up while ``nbias`` is below its
trip point, and the core's start-up was made stronger (31.6, 37.8 and
31.4 ns at tt, ss_cold and ff_hot, bias bench). The loop then rang with
about 50 degrees of margin; a series resistor on the compensation MIM adds a
zero near the ``nbias`` pole (54 to 63 degrees). The loop gain was first
taken through a 0 V source between the amplifier's output and the driver's
gate, which fails LVS as an ideal element once the cell is drawn (section
11).

1.9 Bias leakage and current
----------------------------
Powered down, the first replica cell drew 22 uA at tt, through the pair
backwards into the output pull-down with both inputs at vdd. A pull-up on
the mirror diode and the divider's switch moved to its top end cut that, and
l=0.5 on the divider switch and the kick device cut 502 nA at ff_hot to
2 nA. The nbias diode's current was cut from 300 to 200 uA, which brings the
cell to 384 uA at tt.

2. Oscillator
=============

2.1 Ring latched
----------------
The first ring was wired non-inverting and latched. Each input device now
drives its own side's output, which gives the odd inversion count.

2.2 Start kick missed the tails
-------------------------------
A kick on the ``en`` edge decayed before ``nbias`` had risen, so the ring still
started from rounding. The kick now fires when ``nbias`` first carries current:
a sense node is held high while ``en`` is low and falls once a unit tail on
``nbias`` conducts.

2.3 Low output swing
--------------------
With the ring outputs driving the steering pairs directly, the near-sinusoidal
ring edges made the pairs commutate over most of a stage delay, and the
combined output reached only 200 to 390 mV. A gain-of-two CML driver now sits
between each ring output and its steering pair (580 mV at tt, vco_free bench).

2.4 Tuning too strong
---------------------
Kvco first measured 1.66 GHz/V, and the ring stopped at -0.5 V once the
cross-coupled current approached the input pair's. The input tail is now a
fixed 150 uA, only 150 uA is steered, and the control pair is degenerated by
42 kohm.

2.5 Control pair in triode
--------------------------
PMOS mirror diodes of w=4 l=0.5 dropped about 1.1 V and pushed the control
pair into triode at a high control common mode (Kvco 118 MHz/V at vdd-0.25 V).
The pair is now w=20 l=0.15 and the mirror w=24 l=0.3.

2.6 Mirror spread over corners
------------------------------
An l=0.15 PMOS mirror copied between 11 and 39 uA across ss and ff. The
mirror length is now 0.3 um.

2.7 Coarse range
----------------
Two binary MIM segments (steps near 3.5 %) could not follow the corner shift
of the free-running frequency (-16 % at ss_cold, +24 % at ff_hot at a fixed
code) and stay monotonic. The code is now decoded into a thermometer of three
unequal segments.

2.8 Kick too weak at ss_cold
----------------------------
The start kick's sense node sat at 0.664 V at ss_cold against a 0.69 V trip,
because its pull-up and sense device carried the same 3.2 uA (design review,
C9). The pull-up is now l=8 and the sense device w=2, and the sense node
reads 5.9 mV at ss_cold (vco_free bench).

2.9 Control pole and codes with the real bias
---------------------------------------------
The first control path's pole sat at 100 to 150 MHz. The control pair now
runs 40 uA branches over 21 kohm into w=12 l=0.2 PMOS mirrors with l=0.3
diodes and tails, which puts the pole at 939 MHz at tt and 1070 MHz at
ss_cold (vco_free bench). The coarse segments were re-centred with the
swing-regulated bias (doc/loop.rst). The code-0 window of 12 periods did not
fit the bench's 12 ns at 0.95 GHz and now reads 8 periods.

3. Shaper
=========

3.1 Duplicate instance
----------------------
Two resistors shared the name ``XRb`` and ngspice stopped with "device already
exists". One was renamed.

3.2 Duty error
--------------
The single-ended first pair's source node slews unevenly, which leaves about
1 % of duty error (50.95 % at tt, shaper_duty bench). A wider pair was worse
(52.6 %). The duty loop of note 3.3 replaced the open-loop stage.

3.3 Duty loop nulled the mean
-----------------------------
The first duty loop low-passed the shaped output itself and settled at
51.7 % (shaper_duty bench, tt), because the shaped rising and falling edges
differ in shape. A small pair switched by the shaped output now steers its
whole tail into the filter, so the loop nulls the duty alone.

3.4 Duty amplifier offset
-------------------------
The PMOS mirror's 1.2 V source-gate drop left the NMOS pair at the edge of
saturation with its drains 0.4 to 0.5 V apart, which left 1.4 % of duty
error (tt). Cascodes moved it to -1.3 % and then +1.9 %. The sense loads were
raised to 62 kohm, which also form the 20 ns filter and give four times the
sensitivity, with a w=32 mirror and 30 kohm in its input branch. About 0.2 %
remains at tt.

3.5 Input stress
----------------
With a rail-to-rail input at ff_hot, the first limiter's outputs reached
2.04 to 2.05 V while powered down and at wake, kicked about 70 mV above vdd
through the pair's gate-drain capacitance. A PMOS header that is off while
``en`` is low and 40 kohm bleeds to vss hold them at 1.82 to 1.83 V. A 75 fF
shunt gave an attenuation near 0.61, above the 0.59 that a rail-to-rail
input allows, and is now 150 fF.

4. Lock Indicator
=================

4.1 Sneak current in reset
--------------------------
The first reset pulled ``q_p`` to vss while the load of ``q_n`` stayed on, and
206 uA flowed through the data and cross-coupled pairs into the grounded
output while powered down. Both master loads are now switched off and both
master outputs pulled to vss, so the slave's pairs carry nothing.

4.2 Reset state lost at wake
----------------------------
After ``en`` rose, the latch outputs sat balanced before the tails started, so
the reset state was lost. A 2 uA device on ``nbias`` on each positive output
now tips every latch to 0 as its tail starts.

4.3 Hold-off long at ss_cold
----------------------------
The hold-off measured 23.5 ns at ss_cold against the 12 to 20 ns window. A
1/1 PMOS mirror's diode drop pushed its l=1 ``nbias`` sink into triode and the
refill current fell to 7 uA. A 4/0.5 mirror gives 9 uA, and the hold-off reads
14.2 to 18.8 ns over the three corners (holdoff bench, bench-made ``nbias``).

4.4 Lock detector late by 1 ns
------------------------------
The d_cosim instance adds 1 ns by default. Its ``delay`` is now set to 10 ps,
like every bridge delay.

4.5 Hold-off spread with the real bias
--------------------------------------
With the swing-regulated bias cell, the hold-off read 25.2 ns at ss_cold,
16.3 ns at tt and 11.8 ns at ff_hot (holdoff bench). The refill current went
as swing over R, so the hold-off followed R times C, which is high at ss_cold
and low at ff_hot, and the inverter's trip point added to it. Skewing the
output inverter to trip near vdd less a PMOS threshold narrowed the spread to
30.3, 23.1 and 19.2 ns with the same mirror, and a stronger skew did not help
(36.5, 27.1 and 22.4 ns). The mirror was then replaced by a poly resistor
from vdd, so the capacitor charges along an RC curve. The skewed trip falls
earlier on that curve at ss_cold (low vdd, high threshold) and later at
ff_hot, which offsets the spread of R times C. With 113 kohm the hold-off
read 23.1, 21.0 and 22.2 ns, and the resistor was cut to 75 kohm to centre
the window.

4.6 A slip after ready
----------------------
With two low synchronised samples needed to clear ``ready``, a single slip
after ``ready`` is missed whenever the hold-off's low pulse spans only one
bench-clock edge, about 60 % of the time (design review, V2). One low sample
now clears ``ready``, and the hold-off, at 12 ns or more, always spans at
least one bench-clock edge (row slip_clears_ready, holdoff bench).

4.7 Hold-off at the crossings
-----------------------------
The hold-off of note 4.5 read 15.2, 17.4 and 15.7 ns at tt, ss_cold and
ff_hot, but 20.5 ns at slow_hot and 11.2 ns at fast_cold, and it drifted from
13.2 ns at typical_cold to 17.8 ns at typical_hot (first column of the table
below). Its R times C followed both the poly and the MIM corner, and the trip
near vdd less a PMOS threshold came later on the ramp as the part warmed. The
sign-off corners pair slow with cold and fast with hot, where the process
spread and the drift partly cancel, and the crossings pair them the other way.

A bad sample now fills the capacitor to vdd, and a poly resistor empties it
towards vss. A comparator ends the hold-off when the capacitor falls to 0.6 of
vdd, taken from a poly divider, so the delay is R times C times ln(1/0.6)
whatever vdd and the thresholds. The capacitor is the gate of an NMOS (w=6,
l=3), which stays in strong inversion above the trip and, unlike a MIM
capacitor, has no passive corner. The poly corner (a sheet resistance of 277
to 370 ohm against 325 ohm) is then the one large term left. A CMOS inverter
was tried as the trip first, in scratch runs that were not kept, but at
ss_cold both its devices sit near threshold at mid-supply and it lagged the
ramp by about 2 ns. The divider, the resistor's path to vss and the
comparator's tail are all off while ``en`` is low.

Three designs were run:

1. 175 kohm, comparator pair w=2 l=0.15 at 20 uA. Long by about 2 ns at
   every condition.
2. 150 kohm, comparator current halved, and a bad sample pulls the
   comparator's output down directly, so ``lock_ind`` falls without waiting
   for the comparator.
3. The comparator's trip-side device is twice as wide as the hold side, which
   raises the trip by about 50 mV (scratch runs of the comparator alone, not
   kept), a larger part of 1.62 V than of 1.98 V, so the slow, low-supply
   conditions shorten most. The pair is l=0.5 for matching, and the resistor
   is 155 kohm.

The table below gives the hold-off in ns. The crossings come from ``signoff
sim crossings/crossings.toml holdoff --corner slow_hot,fast_cold,fast_hot_low,
passives_high,passives_low,typical_cold,typical_hot,between_codes --samples 0
-j 2`` and the corners from ``signoff sim signoff/fatrill.toml holdoff
--corner tt,ss_cold,ff_hot -j 2``, both at the commit in each column's head.
The first column is the design of note 4.5.

=============  =======  =======  =======  =======
Condition      068b7c5  2a85726  620f399  b63a374
=============  =======  =======  =======  =======
tt             15.2     18.1     16.1     16.1
ss_cold        17.4     19.9     17.8     17.8
ff_hot         15.7     16.8     14.8     14.8
slow_hot       20.5     20.9     18.6     18.4
fast_cold      11.2     15.5     13.7     13.9
fast_hot_low   15.0     16.8     14.9     14.7
passives_high  18.6     20.4     18.0     18.1
passives_low   12.3     15.8     14.0     14.0
typical_cold   13.2     17.5     15.5     15.7
typical_hot    17.8     18.8     16.7     16.6
between_codes  14.2     17.2     15.2     15.3
=============  =======  =======  =======  =======

The third design holds 13.9 to 18.4 ns, with at least 1.6 ns to either limit.
The rest of the spread is the poly corner (14.0 and 18.1 ns at passives_low
and passives_high), which the gate capacitor does not follow, and the drift
from typical_cold to typical_hot is 0.8 ns. At b63a374 the no_input bench read
0 for every figure at tt, ss_cold and ff_hot, and the sleep bench read 3.31 uA
at ff_hot (``signoff sim signoff/fatrill.toml no_input --corner
tt,ss_cold,ff_hot -j 2`` and ``sleep --corner ff_hot``).

5. Loop
=======

5.1 Step overshoot
------------------
The first closed loop locked at tt on its first run, but a 50 ps input step
overshot by 66 % (wake bench, tt, amplifier gain 12). Cutting the amplifier's
load resistors to two thirds and to a half left 52 % and 43 %, because the
VCO's frequency answers a control step only after about 1 ns (a pole between
100 and 150 MHz in a control step run of the core alone) and the filter zero
at 20 MHz then sets a lightly damped response. A linear model of the loop with
that pole matched the three runs. The detector now switches a quarter of the
current (9.5 uA a half) into four times the filter impedance (R1 38 kohm, R2
1.58 kohm), which keeps the detector gain and moves the zero to 5 MHz with the
same 10 pF, and the amplifier's loads are halved (gain 8.0 in the amp_ac
bench). The overshoot read 18.9 % at tt (wake bench).

5.2 Lock read as lost at 1.14 GHz
---------------------------------
The first edge script compared the cycle counts of the reference and the VCO
over the same 40 ns window. At 1.14 GHz that window is not a whole number of
periods, so the counts could differ by one in a locked loop and ``locked``
read 0. The VCO's window now runs between reference edges, moved three
quarters of a period later, and a test at 1.14 and 1.26 GHz covers it.

5.3 CPU time
------------
The first wake deck ran 350 ns with a 10 ps step ceiling and took 197 s of
CPU at ss_cold with KLU (300 ns). The step count was set by the ceiling, and
XSPICE also cuts ``trtol`` to 1 when the lock detector's bridges are present.
A 300 ns run with a 20 ps ceiling and the analog default ``trtol`` of 7
restored (``set xtrtol=7``) took 106 s, and its static error moved by 0.1 ps
and its edge ratio by 1.5 %. After the loop changes of note 5.1 the same deck
took 132 s at ss_cold, so the run was cut to 280 ns, which still leaves the
40 ns static window after a ready at the 150 ns limit. One ss_cold run of that
deck took 93 s of CPU alone on one core (107 s with two other runs beside it).

5.4 Comparisons in control blocks
---------------------------------
In a ``.control`` block, ``let x = a > b`` is read as a redirection to a file
named ``b``, so the vector is never made. Comparisons use ``gt``.

5.5 Co-simulation reset
-----------------------
The Icarus co-simulation cannot be reused after a ``reset``, so a deck that
needs two cases runs them in one transient, with a power-down between them.

5.6 Filter read low
-------------------
With R1 at 50 kohm the filter read only 29.7 kohm (pd_curve bench, tt),
because the detector's l=0.15 selector devices sat in parallel with it. They
are now l=0.5 (43.7 kohm with that R1).

5.7 Ripple capacitor and margin
-------------------------------
The 25 fF ripple capacitors across the filter cost margin (55.9 degrees and
23.7 % of step overshoot at tt). Without them the margin is 60.2 degrees and
the overshoot 18.2 %.

5.8 Step overshoot at ss_cold
-----------------------------
With the swing-regulated bias the crossover rises at ss_cold. With R2 at
1.5 kohm and C1 at 6.6 pF the step overshoot read 26.5 % at 1.2 GHz and
30.8 % at 1.26 GHz there (loop_ac margin 53.4 degrees at 118 MHz). R2 is now
1.2 kohm with C1 at 8.3 pF (18.5, 16.8 and 20.9 % at 1.2, 1.14 and
1.26 GHz).

5.9 Control pair tail at ss_cold
--------------------------------
The amplifier's output sat at 1.017 V at ss_cold, leaving 0.23 V across the
control pair's tail (amp_ac bench). The amplifier's PMOS sources were raised
from 2.4 to 3.2 times the reference, which gives 1.092 V and 0.289 V.

5.10 Results lost between analyses
----------------------------------
Values computed in a control block after one analysis are lost when the next
analysis starts. The block benches keep their results in vectors made
before the first analysis.

5.11 Control common mode at wake
--------------------------------
At wake the amplifier's output common mode fell to 0.57 V at tt, 27 ns
after ``en`` (wake bench, vc_cm_min_v, settled value 1.28 V), so the
control pair left its range for about 4 ns. Two causes added up. The tail
followed ``nbias`` at once, while the PMOS sources' diode node lagged it by
about a nanosecond, and ``nbias`` itself overshot to 1.04 V against its final
0.876 V for several nanoseconds as the bias loop settled. Only the
resistors then carried the difference, which scales with the current. A
20 kohm poly resistor now feeds the tail gate from ``nbias`` (about 5 ns
with the gate), so the tail follows the PMOS sources, and the sources'
reference was doubled to 40 uA so that their diode node keeps up. The
lowest common mode through wake is now 1.243 V at tt, 1.083 V at ss_cold
(1.09 V settled there) and 1.285 V at ff_hot, and ready came 10 ns earlier
at tt and ff_hot (wake bench at 1.2 GHz, schematic amplifier with the
extracted core).

5.12 Control common mode at low supply
--------------------------------------
At the fast_hot_low crossing (ff, 1.62 V, 85 C) the lowest control common
mode through wake read 0.98 V against the 1.0 V of ``control_cm_wake``
(make crossings at commit 43750f4), because at 1.62 V the load resistors
drop the pair current less the PMOS sources' share from a low rail. The
sources now carry 3.6 times their reference instead of 3.2 (w=19.9), which
lifts the output by about 50 mV. ``amp_ac`` reads an output common mode of
1.352, 1.173 and 1.516 V at tt, ss_cold and ff_hot (gain 10.0, 11.3 and
9.05, pole 756, 649 and 918 MHz, control pair drain-source 0.191 V at
ss_cold), and the wake bench's lowest common mode is 1.021 V at
fast_hot_low and 1.11 V or more at the sign-off corners, where every wake
row holds at 1.14, 1.2 and 1.26 GHz and ``ripple_tie`` reads 17.1 ps at
ss_cold (scratch runs on commit 5068401 with the change).

6. Layout of the VCO Core
=========================

6.1 Rule faults in the first drawing
------------------------------------
The first GDS failed DRC where two met4 pads of the driver trunks sat
exactly 0.3 um apart, one trunk left a 0.05 um gap, implants of the control
pair's islands were 0.35 um apart, the w=1.41 resistors kept the rpm margin
of the w=0.69 drawing (Magic poly.9 and rpm rules), and tap contacts and the
n-well lacked enclosure. Each trunk is now one path, the island gap is
0.8 um, the rpm margin follows the resistor width, and the tap strip and
well were enlarged.

6.2 Opens and shorts in the first extraction
--------------------------------------------
LVS found out_p shorted to out_n (a tap wire over the other resistor's
head), the control pair floating (its tap wire started past the track's
end), via stacks beyond track ends, the latch's ring track not joined to the
input pair's, a load bar at the wrong head height and missing labels. Each
was redrawn, and the resistor Rdeg was moved left of every row after a
resize shorted its head to a vss rail.

6.3 Ring outputs unequal
------------------------
The first extraction gave 52 to 53 fF per ring output with a 2.6 % spread.
The n outputs ran 1 fF heavier from their place around the capacitor rows,
and stage 1's trunk ran over the vss column. A wider channel pitch, swapped
input buses, a 4 um gap under the capacitor rows, point-mirrored dummy jogs
and a wider left margin cut the spread to 0.4 %. Magic counted met4 over
capm as coupling to the bottom plate, about 8 fF per output, so each MIM
top plate is now reached by one via3 row under its strap.

6.4 Control lines coupled
-------------------------
g_fast and g_slow coupled 13.7 fF to each other, which counts double because
they move in antiphase. Their columns and tracks were separated with vss
shields along the row (3.1 fF).

6.5 Drawn core slow
-------------------
With the drawn core in the loop benches the core ran about 13 % slow
(vco_core bench, extracted: 1.052 GHz at tt code 1), because each ring
output carries about 39.5 fF of wiring against the 5 fF estimate, and the
control nodes two to ten times their estimates. The coarse capacitors were
re-centred on the extracted core (doc/loop.rst).

6.6 Edge spread read before settling
------------------------------------
The vco_core bench read its periods from 30 ns, before the bias cell had
settled (31 to 38 ns start-up), so the period drifted through the window and
edge_spread read 15 to 91 ps. It now reads them from 80 ns.

6.7 Sign-off too slow with the drawn core
-----------------------------------------
The CI run of commit 0586ff6 took 39.3 minutes on 8 cores against the 30
aimed at, with each of its 28 wake runs taking 5.3 to 7.0 minutes. Magic
lists each finger as its own transistor, so the extracted core held 389
transistors (60 of them dummies with all four terminals on one net) against
the schematic's few dozen, and the matrix load took 61 % of a run.
layout/merge_fingers.py now writes each set of parallel fingers as one
instance with ``m`` and ``mult`` set to their count and averaged junction
areas, drops the shorted dummies and sums parallel capacitors, which leaves
107 transistors and the same circuit. A wake run at tt alone took 2 min 49 s
from Magic's netlist and 1 min 51 s from the merged one, with the static
error at 1.43 and 1.44 ps, overshoot 16.73 and 16.74 % and ready at 83.04 ns
in both. Each finger's mismatch is now drawn once for the whole set, with
the kit's sigma scaled by the set's area through ``mult``, which has the
same distribution as the fingers' own draws. The duty sweep of shaper_duty
also stops at 100 ns (now 140 ns), after its duty window, since only the default run's
loop gain feeds a row (40 s against 165 s a run).

7. Shaper on the Real Bias
==========================

7.1 Duty loop too slow for a rail-to-rail input
-----------------------------------------------
The first duty loop trimmed the first pair's reference gate, so its gain
followed the input's amplitude. A rail-to-rail input left it crossing at
8 MHz, still unsettled when the duty was read, and ss_cold read 49.1 %
(shaper_duty bench). The loop now trims a small pair across the second
limiter's loads, where the edges are set by that stage's current and load,
and its crossover is 35 to 43 MHz at tt for either input. The sense filter,
the integrator and the amplifier's tail were made faster so that it settles
inside the 40 ns acquisition slot. A first trim pair of w=4 l=0.5 at 40 uA
was about 4.4 times too slow (52.4 and 53.2 % at ss_cold).

7.2 Stress from a clock that starts after a long low
----------------------------------------------------
At ff_hot the sleep bench and a rail-to-rail wake run read 2.17 V across the
input path. A clock that starts after a long low steps the coupled gate from
its bias by the whole attenuated swing, and at 0.615 of vdd plus 0.46 of the
swing the gate reached 2.17 V. The attenuation is now 0.36 (280 fF to vss),
and ``in_b`` carries the same capacitors, so the pair's gate-drain kicks
cancel (1.93 V in the sleep bench at ff_hot).

7.3 Shaper's swing above the VCO's
----------------------------------
The first shaper's output swing was 1.16 to 1.18 times the VCO's, because
the VCO's steering pairs never steer fully. The shaper's switched combining
tail is now 0.86 of the VCO's (swing ratio 0.97 to 1.03, vco_edge and
shaper_duty benches).

8. Drawn Core in the Loop
=========================

8.1 Coarse segments behind their switches
-----------------------------------------
The first re-centring on the extracted core overshot by 2.7 to 5 % at the
three corners, because each capacitor was fitted to the slope of the
switched steps. A segment behind its 0.5 um switch counts about 0.78 of a
fixed capacitor, and the second pass used separate slopes.

8.2 Edge spread from the channel's outer tracks
-----------------------------------------------
With the ring outputs equal in total capacitance, edge_spread still read
6.44 ps at tt (periods of 836.7, 833.4 and 830.4 ps). The two outer channel
tracks carried 17.5 fF to the vss edge shield, while the four inner ones
carried 13.7 fF plus a second ring track switching 60 degrees apart, so the
stages were loaded differently. A vss shield on both sides of every track
gives each ring output the same neighbours (2.7 to 3.8 ps at the three
corners), and the fixed capacitor was trimmed for the shields.

8.3 Free-running window
-----------------------
vco_free read code 0 at ss_cold as 0 GHz on the extracted core, because a
57 ns run could not hold its periods at 0.8 GHz after 45 ns, and the failed
measure left zero. The run is now 75 ns, read from 60 ns, after the bias has
settled.

9. Crossings
============

9.1 Between codes as a kit corner
---------------------------------
The part between codes could not be made with the kit's ``corner_factor``,
because signoff writes ``.param corner_factor=1`` after the deck's own
parameters and ngspice keeps the last definition (a trial at 0.5 gave the
full fast frequencies). The crossing sets each of the kit's 74 ``sw_``
parameters to its tt value plus a fraction of its skew instead, each with a
zero ``AGAUSS`` term, since a plain override loses to the kit's own line
wherever that line has a Monte Carlo term.

9.2 A sweep on the command line
-------------------------------
``--at`` on ``signoff sim`` replaces a row's own sweep rather than adding to
it, so the crossings' wake call names its three input frequencies.

9.3 Passives against the transistors
------------------------------------
The crossing list skewed the passives only on typical transistors, so the
two parts whose passives go against the MOS corner were never run. Both
fail (Fatrill Corner Crossings, section 10): the ss part with low passives
at -40 C does not lock at 1.14 GHz, and the ff part with high passives at
85 C does not lock at 1.26 GHz. Each shares its 27 C centre, and so its
code, with the part of a sign-off corner, which sits about 10 % away at
its own temperature. Three attempts were run with the wake bench at 1.14,
1.2 and 1.26 GHz (280 ns, 0.6 V input) in scratch trees on commit
2e8ab23, and none is kept.

1. Code 3 faster. The fixed capacitor was made smaller and segment 3
   larger, so that codes 0 to 2 stayed within 0.3 % (areas scaled in the
   schematic and in the core's merged extraction). At +2.8 % the hot part
   locked at 1.14 and 1.2 GHz (ready at 93 and 123 ns) but not at
   1.26 GHz, and ss_cold raised ``ready`` at 153 ns at 1.14 GHz. At +4.9 %
   the hot part locked at all three frequencies (ready at 163 ns at
   1.26 GHz), slow_hot locked at 1.14 GHz, and ss_cold no longer locked at
   1.14 GHz. Code 0 cannot move for the cold part, whose 27 C centre lies
   within 0.1 % of the ff_hot part's.
2. The widest lock-in of the earlier loop attempts, R2 1.6 kohm with
   2.56 pF units of C1. The cold part still did not lock at 1.14 GHz
   (ready at 203 ns), nor the hot part at 1.26 GHz, whose step overshoot
   rose to 25.2 %.
3. A share of each ring tail that rises with temperature: 50 uA from
   ``nbias`` and about 100 uA from a w=20 l=1 device on the gate of the
   bias cell's constant-gm core, with the codes re-centred at 27 C (the
   added devices and the scaled capacitors written into the core's merged
   extraction, not drawn). Code 1 at tt then moved +0.2 and -2.2 % at -40
   and 85 C, against +6.1 and -5.1 %. Both parts locked at all three
   frequencies (ready at 103 and 123 ns at most), and so did tt, ss_cold,
   ff_hot, passives_high and passives_low, which no longer raised ``ready``
   late at 1.14 GHz, and slow_hot locked at 1.2 GHz. The step from code 0
   to code 1 grew to 27.5 % at tt (22.6 % before), so the part between
   codes, re-placed at 0.485 of the fast skew, raised ``ready`` at 143 ns
   at 1.2 GHz (93 ns before), and with code 0 1.6 % lower (1.187 against
   1.206 GHz at ff_hot) it did not lock at 1.2 GHz. fast_hot_low no longer
   locked at 1.14 GHz, because its centre rose to 1.221 GHz, and Kvco rose
   in the cold (640 against 585 MHz/V at typical_cold), so the step
   overshoot at typical_cold rose to 26.7 % (23.4 % before) and at
   fast_cold to 29.7 %.

A code map alone cannot serve one part at both ends of the temperature
range while its centre drifts by 11 %. Taking the drift out of the ring's
tails moves Kvco over temperature and widens the code steps, so other
crossings lose what they now meet. The cases stay open in
``signoff/pending`` with their best figures.

10. Drawn Next Stages
=====================

10.1 Wire estimates in LVS
--------------------------
The first LVS of the detector half failed on its five wire-estimate
capacitors, which netgen takes as ideal elements. A drawn cell's schematic
now carries no estimates, and the loop benches simulate its extraction.

10.2 Selector dummies on one output
-----------------------------------
The detector half's selector row first had its end dummies on ``x``, so
``x`` carried 2.36 fF of wiring against 0.70 fF on ``y``. The dummies now sit
on the common source (0.49 and 0.68 fF).

10.3 Clock lines of the lock latch coupled
------------------------------------------
The lock latch's shifted clock and data lines ran side by side for about
60 um, which put 8.8 fF between ``clk_p`` and ``clk_n``, 6 fF from ``clk_p``
to a shifted data line, and 24.7 against 23.0 fF on the two clock inputs. A
vss shield on both sides of each line gives 25.7 and 25.4 fF with 3.7 fF
between them (vco_core bench at tt, edge spread 3.44 ps before and 3.40 ps
after). The clock inputs still carry about 9 fF more than the data inputs,
because the clock lines run on to the dummy latches.

10.4 Lock latch stuck on its extraction
---------------------------------------
With the lock latch's extraction in the loop benches, ``ready`` never rose
at typical_hot and fast_hot_low at 1.14, 1.2 and 1.26 GHz (make crossings at
commit 5928db4), and at tt at 1.2 GHz (wake bench, signoff sim at commit
75f5d82), although the loop locked in each of these runs (static error 3 to
7 ps, step overshoot 11 to 16 %). A rerun of the typical_hot case at
1.2 GHz that saved the latch's outputs shows both flip-flops held at their
reset state from 40 to 190 ns (q_p 1.31 V against q_n 1.79 V, f alike), so
the latch did not sample. Its shifted clock nodes carry 19.5 and 21.2 fF of
wiring, mostly the vss shields laid beside them, against the schematic's
3 fF estimate, and the clock reaches them through 100 fF coupling
capacitors. A scratch rerun of the same case with the four coupling
capacitors of the extraction at 10 by 10 um instead of 7 by 7 um left both
flip-flops held just the same, so that loss of swing is not the cause, and
the cause is traced in 10.5.

10.5 Lock latch held by its cross pairs
---------------------------------------
The cause of 10.4 is the clock's swing. In the macro the VCO's single-ended
swing at the latch is about 0.15 V at tt (the holdoff bench drives 0.3 V),
and the extraction's wiring on the shifted clock nodes (19.5 and 21.2 fF,
7.2 fF of it between ``clks_p`` and ``clks_n``) cut their differential swing
from 0.30 to 0.21 V peak to peak (wake bench with the latch's nodes saved,
tt, 1.2 GHz, the latch's schematic against its extraction). The clock pairs
then leave enough current in the cross pairs, whose loop gain is about 4,
to hold the reset state through every tracking phase, so the master never
flips. Removing the 7.2 fF between the clock nodes from the extraction
alone did not mend it (0.24 V, still held).

Two more attempts were made, each in the schematic and the layout script
and each with the latch's extraction in the loop (scratch runs on commits
8c8ca80 and df54bf8). With the cross pairs of all eight
latches at w=2 (loop gain about 3), the wake bench locked and raised
``ready`` at 93.1, 83.0 and 93.1 ns at tt, ss_cold and ff_hot at 1.2 GHz and
at 113.0 and 83.0 ns at the typical_hot and fast_hot_low crossings, the
holdoff bench read 15.3 to 16.9 ns with the slip clearing ``ready``, and
no_input met its three rows at the three corners. But ``ready`` never rose
in 7 of the 16 mismatch samples at tt, although the loop locked in each
(static error -30 to 33 ps). With the cross pairs at w=1.5 it never rose in
6 of 16. The latch's margin against its clock's offset under mismatch is
the part left, so the loop benches keep the latch's schematic, which CI
runs with every sample's ``ready`` within 113 ns.

11. Drawn Bias Cell
===================

11.1 Loop-gain probe without a source
-------------------------------------
The bias bench took its loop gain through a 0 V source inside the cell. The
bench now injects twelve current tones at the replica tail's drain after
the loop has settled and takes the loop gain from the tail's measured
current against the injected one (Middlebrook's current injection). The
impedance ratio at that node is 2 to 10 %, which would read up to a few
degrees of margin too many, so the bench corrects it with the tail's output
conductance at the operating point and prints the ratio beside the margin.
On the same cell the new probe read within 0.3 degrees of the old one at
the three corners (bias bench, schematic). An ``.ac`` run could not serve,
because ngspice gives no small-signal device currents.

11.2 Rule faults
----------------
The tap strip left 0.065 um of li past its last contact for some row
widths (li.5), and a met3 column with a single tap was too short (met3.6).
The script extends the li of each row's strip and keeps every column at
least 1 um long.

11.3 Start-up slow on the extraction
------------------------------------
The first drawing started in 52 ns at tt (scratch runs of the bias bench
on the extracted cell), because the weak pull-ups of the kick and start-up
nodes charged 32 and 21 fF of wiring. Short local jumpers cut these to 6.7
and 6.2 fF (37.5 ns). At ss_cold it then read 60 ns, because ``ncore``
coupled up from its neighbours during the supply ramp, so that the start-up
circuit saw a core that had not started. ``ncore`` now runs beside nets that
stay low through the ramp (38.3, 45.2 and 37.6 ns at tt, ss_cold and
ff_hot, bias bench on the extraction).

11.4 Replica tail drawn narrower than the ring tails
----------------------------------------------------
On the extraction ``nbias`` settles 18 mV higher at ss_cold than on the
schematic (0.900 against 0.882 V, bias bench), and the bench's 1 um unit
current reads 16 % above its schematic target there. The replica tail XMr
(w=3) is drawn as two 1.5 um fingers, while the ring's tails are drawn as
2.5 um fingers, and a narrow finger carries less current per micron (ss,
-40 C, 0.9 V gate, 0.5 V drain: 9.05, 10.00 and 10.24 uA/um for fingers of
1.5, 2.5 and 3 um, scratch operating point), so the loop raises ``nbias``
until the replica carries its current and every wider tail carries more.

Three attempts were made on the bias bench at the extraction. XMr drawn as
one 3 um finger put ``nbias`` back at 0.884 V and the unit within 2.2 %, but
the start-up at ss_cold grew from 45.2 to 51.4 ns against the 50 ns limit;
the supply-ramp start waits about 8 ns for the start-up node and then
overshoots to 2.6 times the final current while the kick holds the
amplifier's output high, and the release from a held-high output is slew
limited. A sense device twice as wide under the kick (XMks) brought the ramp
start to 44.3 ns, but the release from a held-high output stayed at 51.3 ns.
Amplifier tails twice as wide then brought that release to 37.6 ns, but the
ramp start rose to 53.4 ns, because the amplifier sinks more against the
kick, and a kick twice as strong on top of that left it at 53.1 ns. In that
run the kick held the amplifier's output at 1.45 V until ``nbias`` had passed
its final value (the kick's sense node falls about 3 ns after its trip), so
the tail current overshot to 2.7 times its final value and rang for 30 ns.

With the cell as first drawn and its extraction in the loop (wake bench at
the three corners, ``signoff sim`` with the bias cell's merged extraction),
ss_cold did not lock at 1.14, 1.2 or 1.26 GHz, and the control common mode
fell to 0.74 V at wake there and 0.90 V at tt. The loop benches therefore
still take the bias cell from its schematic, and the drawn cell serves the
core's own bench.

11.5 Start-up and kick on the extraction
----------------------------------------
With XMr drawn as one 3 um finger, the start-up was mended on the extraction
(bias bench): the start-up pull-up is w=0.84 l=1 (the core is up 4.2 ns
after the ramp at ss_cold instead of about 28 ns), the kick's pull-up l=2
and its sense device w=8, so that the kick comes on sooner and releases
below the final ``nbias``, and the power-down switch empties the
compensation capacitor instead of grounding the amplifier's output, so an
output held high has nothing to slew off at enable. Start-up reads 35.4,
42.0 and 34.0 ns at tt, ss_cold and ff_hot, loop margin 61.4, 66.0 and
57.0 degrees. Three rejected tries in scratch runs: a clamp on the
amplifier's output (below the operating output at tt and ff_hot), a
source-follower kick (73.5 ns at ss_cold) and a weaker kick device
(50.2 ns). With this extraction in the loop, ready never rose at ss_cold
at 1.14 GHz and came at 173 ns at tt at 1.14 GHz, although the loop locked
in both runs (wake bench, scratch runs), so the loop benches keep the
schematic, which carries the same sizes. The kick's two sizes were later
taken back to pull-up l=4 and sense device w=1, because they set two CI
misses (section 13); the start-up pull-up and the power-down switch stay.

11.6 Start-up on the extraction with the kick taken back
--------------------------------------------------------
With the kick back at pull-up l=4 and sense device w=1 (section 13), the
drawn cell starts in 53.1 ns at ss_cold against the 50 ns row (36.7 ns at
ff_hot; current 16.8 to 24.9 uA and loop margin 57.0 to 66.0 degrees meet
their rows), from the bias bench on the extraction at the three corners
(scratch run on commit 8c8ca80 with the drawn lock latch). The kick sizes
that started the drawn cell in 42.0 ns set the two misses of section 13 in
the loop, so the loop benches still take the bias cell from its schematic.
Of the symptoms of 11.5 (``ready`` missing or late while the loop locked),
the lock latch's of 10.5 are the same, but the drawn bias cell was not put
back in the loop to confirm it.

12. Static Error under Mismatch
===============================

12.1 Group reruns off the sign-off draws
----------------------------------------
Group reruns of a sign-off sample first gave figures that did not add up to
the sample's own, because ngspice ran without signoff's start-up file, whose
``ngbehavior=hsa`` changes the order of the random draws, and because a
wrapper subcircuit that takes parameters shifts the draws of the devices
after it. With the same start-up file and wrappers without parameters, the
draws match the sign-off netlist device by device, and within one draw the
groups' shifts add up to the whole sample's.

12.2 Duty of the two detector inputs
------------------------------------
The rising and falling static errors of a sample differ by about 8.4 ps for
each percent of duty between the VCO's output and the shaped reference
(wake bench at tt, 16 samples). The reference duty under mismatch (47.0 to
52.5 %) came from the offset of the shaper's duty-sense pair and its
averaging resistors, which the duty loop cannot null, and the output duty
(46.9 to 53.8 %) from the VCO's output loads, ring and drivers; in sample 9
the output loads alone gave 52.61 % against 53.79 % for the whole sample.
The sense pair is now w=8 l=0.5 and its resistors w=1 l=189.3, and the
output loads (with the shaper's copy) w=5.73 l=19.88. The reference duty
now spans 49.03 to 50.99 %; the output duty spread did not fall (sigma 1.84
against 1.86 %), because the ring and driver groups set it in the other
samples.

12.3 Output loads low after scaling
-----------------------------------
Scaling the output loads' length with their width (w=5.73 l=16.26) gave
0.99 kohm instead of 1.2 kohm, because the head resistance does not scale,
and the VCO's swing fell 9 %. The loads are l=19.88.

12.4 Sense pair loads the reference
-----------------------------------
The larger sense pair loads the shaped reference: its swing fell from 486
to 444 mV at tt and the duty loop's margin from 70.2 to 61.5 degrees
(53.7 degrees at ss_cold, shaper_duty bench). Every row still holds.

12.5 Duty read before the loop settled
--------------------------------------
After the resizing, the shaped duty error read 1.42 % at ss_cold with a
rail-to-rail input at 55 % duty (shaper_duty bench, window from 60 ns after
``en``), and 0.71 % with the old sense pair, so the duty loop had not
settled there. Read from 100 ns after ``en`` it is 0.47, 0.32 and 0.19 % at
45, 50 and 55 % input duty (ss_cold, rail to rail), and the bench now reads
it there.

13. Misses of the Last CI Run
=============================

The CI run of commit 86f8af8 missed two locked rows that the run of commit
0586ff6 met: ``ripple_tie`` read 21.9 ps at ss_cold (17.5 ps before) and
``no_clock_lock`` read 1 at tt. Both appeared after the mismatch resizing
and the bias cell's start-up changes were merged, and the ripple and
no_input benches were not run on those changes before the CI run.

Cause, from ripple at ss_cold and no_input at tt (``signoff sim``, one
corner each) on the head of that run with one change taken back at a time:

=====================================  ========================  ==============
Variant                                ``ripple_tie`` ss_cold    no_clock_lock
=====================================  ========================  ==============
as in the failing run                  21.9 ps                   1
mismatch resizing taken back           21.3 ps                   1
bias start-up changes taken back       16.1 ps                   0
power-down switch back on amp_out      21.5 ps                   0
start-up pull-up back to w=0.42 l=2    19.6 ps                   0
kick pull-up l=4, sense device w=1     16.1 ps                   0
=====================================  ========================  ==============

The kick's sizes of section 11.5 (pull-up l=2, sense device w=8) set both
misses; they were chosen for the drawn bias cell, which the loop benches do
not simulate. The kick is back at pull-up w=0.42 l=4 and sense device w=1
l=1, in the schematic and the layout script (Magic and KLayout DRC, LVS and
extraction of the drawn cells pass, ``signoff run signoff/vco_core.toml
--only drc,lvs,pex``). With it, the bias bench reads start-up 31.3, 38.0
and 30.9 ns, loop margin 60.2, 63.9 and 55.1 degrees at tt, ss_cold and
ff_hot, and no_input meets its three rows at the three corners. Why a
faster kick moves the ripple figure and lets the unclocked latch raise
``lock_ind`` after a re-enable was not traced. The CI run of commit
26af92f (clean clone, 23.7 minutes, exit 0) met every locked row at the
three corners: ``ripple_tie`` 16.1 ps worst at ss_cold and
``no_clock_lock`` 0.
