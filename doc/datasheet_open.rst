.. =============================================================================
.. datasheet_open.rst   Generated list of open items
.. =============================================================================
.. Generated, do not edit. Made by:
..   python3 doc/datasheet_tables.py --run build/datasheet_runs/ci_26af92f --label 'the CI run of commit 26af92f for the macro (its table as the README gives it) and signoff sim signoff/vco_core.toml vco_core ring_cap at commit 8c8ca80 for the VCO core'
.. from the CI run of commit 26af92f for the macro (its table as the README gives it) and signoff sim signoff/vco_core.toml vco_core ring_cap at commit 8c8ca80 for the VCO core.

Every item that stands open is listed below with its reason. For a specification row, the last column gives its figure in the CI run of commit 26af92f for the macro (its table as the README gives it) and signoff sim signoff/vco_core.toml vco_core ring_cap at commit 8c8ca80 for the VCO core.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - Item
     - Reason and best figure
     - Figure in the run
   * - ``fatrill:spec:model_agreement``
     - the Verilator model and its bench are not built yet
     - not measured
   * - ``fatrill:spec:logic_bench``
     - the lock detector's self-checking bench is not built yet
     - not measured
   * - ``fatrill:spec:logic_reset``
     - the lock detector's reset test is not built yet
     - not measured
   * - ``fatrill:spec:logic_route``
     - the lock detector's OpenROAD flow script is not built yet
     - not measured
   * - ``fatrill:spec:logic_setup``
     - the lock detector's OpenROAD flow script is not built yet
     - not measured
   * - ``fatrill:spec:logic_hold``
     - the lock detector's OpenROAD flow script is not built yet
     - not measured
   * - ``fault_circuit_model``
     - planted circuit fault that moves a figure of the model: not written, the model is not built yet
     - see the reason
   * - ``fault_logic``
     - planted logic fault: not written, the lock detector's bench is not built yet
     - see the reason
   * - ``case_between_codes``
     - the part between codes 0 and 1 (0.443 of the fast skew, code 0, 11 % slow at 27 C) locks at 1.2 GHz (ready 113 ns) but not at 1.26 GHz: start error 192 MHz against 80.6 MHz of lock-in; the frequency-aided acquisition of architecture section 4 is not built (doc/crossings.rst, run on the schematic core)
     - see the reason
   * - ``crossing_slow_hot``
     - slow and hot (ss, 1.62 V, 85 C, code 3) does not lock at 1.2 or 1.26 GHz: start error 115 and 175 MHz against 55.4 MHz of lock-in, K 2.74 GHz/rad, because the code map centres ss at -40 C and the part runs 5.1 % slow at 27 C and 4.7 % more at 85 C (doc/crossings.rst, schematic core)
     - see the reason
   * - ``crossing_cold_overshoot``
     - step overshoot 26.3 and 27.9 % at fast and cold, 25.3 and 27.2 % at tt and -40 C (1.2 and 1.26 GHz): every gain rises at -40 C and the crossover reaches 115 to 130 MHz (doc/crossings.rst, schematic core)
     - see the reason
   * - ``crossing_holdoff``
     - hold-off 20.5 ns at slow and hot and 11.2 ns at fast and cold against 12 to 20 ns: the hold-off drifts from 13.3 ns at -40 C to 17.8 ns at 85 C at tt, on top of the process spread (doc/crossings.rst)
     - see the reason
   * - ``review_lock_in``
     - lock-in from the simulated detector curve 92 MHz at tt and 76.5 MHz at ff_hot against the plan's 99 MHz (doc/loop.rst); the sign-off corners lock at 1.14 and 1.26 GHz because their codes centre within 0.5 %
     - see the reason
   * - ``mismatch_groups``
     - the stretch row is missed (53.0 ps of mean plus three sigma after resizing the shaper's duty sense and the VCO's output loads, 16 samples at commit f609dc7; 55.1 ps in the CI run of commit 26af92f); the detector halves (sigma near 9 ps on the mean of both edges) and the VCO ring and drivers (output duty sigma 1.8 %) are not yet resized, see doc/loop.rst section 3
     - see the reason
   * - ``crossings_rerun``
     - the crossings were rerun once on the drawn core (commit 5928db4, doc/crossings.rst section 7), but with the drawn lock latch that the loop benches no longer use, and not after the mismatch resizing and the bias changes; the block benches were not rerun at the crossings
     - see the reason
   * - ``bias_drawn_in_loop``
     - the loop benches still take the bias cell from its schematic: with the drawn cell's extraction in the loop (one 3 um replica finger, start-up 42.0 ns at ss_cold, with the kick sizes since taken back, design notes section 13), ready never rose at ss_cold at 1.14 GHz and came at 173 ns at tt at 1.14 GHz although the loop locked in both (wake bench, scratch runs at commit 0c6555e); not diagnosed, see doc/design_notes.rst section 11.4
     - see the reason
   * - ``latch_drawn_in_loop``
     - the loop benches still take the lock latch from its schematic: with its extraction in the loop the latch stopped sampling (both flip-flops held their reset state, so lock_ind and ready never rose) at typical_hot and fast_hot_low at every input frequency and at tt at 1.2 GHz, while the loop itself locked; the cause is not found (larger clock coupling capacitors did not mend it), see doc/design_notes.rst section 10.4
     - see the reason
