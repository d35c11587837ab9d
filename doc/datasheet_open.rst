.. =============================================================================
.. datasheet_open.rst   Generated list of open items
.. =============================================================================
.. Generated, do not edit. Made by:
..   python3 doc/datasheet_tables.py --run build/signoff --label 'the CI run of commit d02e5a2'
.. from the CI run of commit d02e5a2.

Every item that stands open is listed below with its reason. For a specification row, the last column gives its figure in the CI run of commit d02e5a2.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Item
     - Reason and best figure
     - Figure in the run
   * - ``case_between_codes``
     - the part between codes (0.443 of the fast skew, code 0, centre 1.092 GHz at 27 C) does not lock at 1.26 GHz (start error 168 MHz; rerun at commit 43750f4); of three loop attempts only R2 1.6 kohm with 2.56 pF units of C1 locked it, with ready at 183 ns and 34 to 38 % step overshoot at -40 C (best figure); needs the frequency-aided acquisition of architecture section 4, doc/crossings.rst sections 8 and 9
     - see the reason
   * - ``crossing_slow_hot``
     - slow and hot (ss, 1.62 V, 85 C, code 3, centre 1.065 GHz, crossover 44.9 MHz) locks at none of 1.14, 1.2 and 1.26 GHz (start error 75, 135, 195 MHz; rerun at commit 43750f4); no lock in any of three loop attempts (R2 1.6 kohm with C1 2.56 pF units, R2 1.0 kohm, R2 1.0 kohm with 4.9 pF units); needs frequency-aided acquisition, doc/crossings.rst sections 8 and 9
     - see the reason
   * - ``crossing_cold_overshoot``
     - step overshoot 24.7 and 26.7 % at fast_cold (1.2, 1.26 GHz, rerun at commit 43750f4); R2 1.0 kohm gave 22.6 % (best 20.8 % with 4.9 pF units of C1) but lowers lock-in at every corner (63.4 MHz at ff_hot), R2 1.6 kohm gave 35.7 %; the circuit keeps R2 1.2 kohm for lock-in, doc/crossings.rst sections 8 and 9
     - see the reason
   * - ``review_lock_in``
     - lock-in from loop_ac 87.4, 104 and 73.6 MHz at tt, ss_cold, ff_hot against the plan's 99 MHz; 99 MHz at ff_hot needs the crossover of R2 1.6 kohm (97.5 MHz, best), which gives 34 to 38 % overshoot at -40 C; R2 1.0 kohm and R2 1.0 kohm with 4.9 pF units give 63.4 and 63.1 MHz; the sign-off corners lock at 1.14 to 1.26 GHz, doc/crossings.rst section 8
     - see the reason
   * - ``mismatch_groups``
     - the stretch row is missed: 55.1 ps of mean plus three sigma in the CI run of commit 537ae20 (best 53.0 ps at commit f609dc7); three attempts (duty-sense pair and output loads resized; detector pairs at four times the area, 69.6 ps; driver loads at four times the area, no lower duty spread) leave the VCO output duty spread (sigma 1.8 to 2.8 %), which needs a trim or a duty loop on the VCO output, see doc/loop.rst section 3
     - see the reason
   * - ``bias_drawn_in_loop``
     - the loop benches still take the bias cell from its schematic: on its extraction, with the kick sizes that the loop needs (pull-up l=4, sense device w=1), start-up reads 53.1 ns at ss_cold against 50 ns (best figure 42.0 ns with the kick of design notes section 11.5, which set the ripple_tie and no_clock_lock misses of section 13); attempts in design notes sections 11.4 to 11.6; with the drawn cell in the loop, ripple_tie is missed at ss_cold and the control common mode falls below 1.0 V at wake there
     - see the reason
   * - ``latch_drawn_in_loop``
     - the loop benches still take the lock latch from its schematic: on its extraction the VCO clock, cut to 0.21 V differential at the clock pairs, no longer overwrites the cross pairs; with them at w=2 every corner and the typical_hot and fast_hot_low crossings raised ready, but 7 of 16 mismatch samples at tt never did (6 of 16 at w=1.5, the best figure); attempts in design notes sections 10.4 and 10.5
     - see the reason
   * - ``crossing_lock_range``
     - at the rerun of commit 43750f4, typical_hot (centre 1.140 GHz) and fast_hot_low (1.193 GHz, crossover 43.9 MHz) do not lock at 1.26 GHz, and fast_hot_low and passives_low raise ready at 173 and 163 ns at 1.14 GHz (183 ns at fast_hot_low after design notes section 5.12); of three loop attempts the best, R2 1.6 kohm with 2.56 pF units, locks them with ready at 193 and 173 ns at 1.26 GHz and 123 ns at 1.14 GHz but gives 34 to 38 % overshoot at -40 C; needs frequency-aided acquisition, doc/crossings.rst sections 8 and 9
     - see the reason
   * - ``crossing_passives_low_cold``
     - slow_cold_passives_low (ss, 1.62 V, -40 C, passives low, code 0 at 1.252 GHz at 27 C and 1.326 GHz at -40 C, lock-in 94.1 MHz) does not lock at 1.14 GHz (start error 186 MHz; ready 143.0 and 103.1 ns at 1.2 and 1.26 GHz, commit 2e8ab23); of three attempts (code 3 faster, R2 1.6 kohm with 2.56 pF units, a ring-tail share rising with temperature with re-centred codes) only the last locked it (ready 103 ns, best figure), and it cost the part between codes, fast_hot_low at 1.14 GHz and the step overshoot at typical_cold (26.7 %); design notes section 9.3, doc/crossings.rst section 10
     - see the reason
   * - ``crossing_passives_high_hot``
     - fast_hot_passives_high (ff, 1.98 V, 85 C, passives high, code 3 at 1.152 GHz at 27 C and 1.097 GHz at 85 C, lock-in 82.9 MHz) does not lock at 1.26 GHz (start error 163 MHz) and raises ready at 153.0 ns at 1.2 GHz (commit 2e8ab23); code 3 4.9 % faster locked it at all three frequencies with ready at 163 ns but lost ss_cold at 1.14 GHz, and the ring-tail share of the third attempt locked it with ready at 123 ns at most (best figure) with the costs named under crossing_passives_low_cold; design notes section 9.3
     - see the reason
   * - ``crossing_cm_passives_low``
     - the control common mode falls to 0.899 V at wake at slow_cold_passives_low, against the 1.0 V of control_cm_wake (commit 2e8ab23): nbias overshoots to 1.04 V (0.92 V settled) about 15 ns after en, the filter's common mode dips to 1.03 V and the amplifier's output follows; 0.947 V with the ring-tail share of design notes section 9.3; no mend tried, doc/crossings.rst section 10
     - see the reason
   * - ``crossing_duty_margin_passives_high``
     - the shaper's duty loop has 39.7 degrees of margin at fast_hot_passives_high (unity gain 59.2 MHz), against the 45 degrees of duty_loop_margin (61.1 degrees at slow_cold_passives_low, commit 2e8ab23); no mend tried, doc/crossings.rst section 10
     - see the reason
