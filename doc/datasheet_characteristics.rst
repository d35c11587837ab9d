.. =============================================================================
.. datasheet_characteristics.rst   Generated electrical characteristics table
.. =============================================================================
.. Generated, do not edit. Made by:
..   python3 doc/datasheet_tables.py --run build/signoff --label 'the CI run of commit d02e5a2'
.. from the CI run of commit d02e5a2.

The figures below are those of the CI run of commit d02e5a2. Worst is the figure nearest its limit over every corner and condition of the row, and Corner says where it fell. Netlist tells which circuit gave the figure: the schematic, the extracted layout, a mix of both (listed after the tables), the model or the logic, as the configuration files stood when the tables were generated. A row that the run did not measure reads "not measured", and "open" marks a row that stands on the list of open items.

The specification rows of the macro are listed below.

==============================================================================  =========  ======  ====  ========================  =========  ================
Parameter                                                                       Limit      Worst   Unit  Corner                    Netlist    Status
==============================================================================  =========  ======  ====  ========================  =========  ================
Locks from enable at 1.2 GHz, typical corner                                    min 1      1             tt                        mixed A    met
Locks from enable at 1.2 GHz                                                    min 1      1             tt                        mixed A    met
Locks from enable at 1.14 and 1.26 GHz, with the corner's coarse code           min 1      1             tt, 1.14 GHz              mixed A    met
Ready after enable                                                              max 150    83.041  ns    tt                        mixed A    met
Phase error after ready, from its final value                                   max 30     1.3922  ps    ss_cold                   mixed A    met
Static phase error from quadrature, untrimmed                                   -15 to 15  4.8343  ps    ff_hot                    mixed A    met
Static phase error from quadrature at 1.14 and 1.26 GHz, untrimmed              -15 to 15  7.3359  ps    ff_hot, 1.26 GHz          mixed A    met
Output swing, peak-to-peak differential, 100 fF per side                        min 300    581.5   mV    ss_cold                   mixed A    met
Supply power, locked                                                            max 18     12.734  mW    tt                        mixed A    met
Output TIE against the input for 80 ns after ready, 30 mV 25 MHz supply ripple  max 20     17.125  ps    ss_cold                   mixed A    met
Supply current powered down, bench clock held                                   max 5      3.5174  uA    ff_hot                    mixed A    met
Output phase overshoot after an input phase step, locked                        max 25     13.937  %     ff_hot                    mixed A    met
Reference start-up, after enable and after a supply ramp                        max 50     37.96   ns    ss_cold                   schematic  met
Reference current after start-up, clear of the zero state                       min 5      16.557  uA    ss_cold                   schematic  met
Phase margin of the swing-control loop that sets the tail bias                  min 45     55.137  deg   ff_hot                    schematic  met
Phase margin of the shaper's duty loop                                          min 45     52.844  deg   ss_cold                   mixed B    met
Ready after enable, every mismatch sample                                       max 150    123.04  ns    tt sample 9               mixed A    met
Static phase error under mismatch, mean and three sigma, untrimmed              -15 to 15  55.073  ps    tt, 3sigma of 16 samples  mixed A    missed (stretch)
Model wake-to-lock time against the transistors                                 max 25     3.3914  %     ff_hot                    model      met
Lock detector bench, failed checks                                              max 0      0             tt                        logic      met
Lock detector reset test, unknown outputs                                       max 0      0             tt                        logic      met
Lock detector routed, violations                                                max 0      0             tt                        logic      met
Lock detector setup slack, slow corner, 5% derate                               min 0      6.0254  ns    tt                        logic      met
Lock detector hold slack, fast corner, 5% derate                                min 0      0.1471  ns    tt                        logic      met
==============================================================================  =========  ======  ====  ========================  =========  ================

The design rows of the macro are listed below.

==============================================================================================  ========  ======  ====  ===============================================  =========  ======
Parameter                                                                                       Limit     Worst   Unit  Corner                                           Netlist    Status
==============================================================================================  ========  ======  ====  ===============================================  =========  ======
lock_ind returns high 12 to 20 ns after one bad sample                                          12 to 20  17.812  ns    ss_cold                                          schematic  met
No ready while the shaped input is stuck high and the VCO runs                                  max 0     0             tt                                               schematic  met
No ready while the shaped input is stuck low and the VCO runs                                   max 0     0             tt                                               schematic  met
Largest voltage across two terminals of an input-path device, powered down, rail-to-rail input  max 1.98  1.9267  V     ff_hot                                           mixed A    met
Largest voltage across two terminals of an input-path device, through wake, rail-to-rail input  max 1.98  1.9268  V     ff_hot, rail-to-rail input                       mixed A    met
Lowest control common mode of the VCO from enable to the input step                             min 1     1.1117  V     ss_cold                                          mixed A    met
Shaped duty error from 50 %, input duty 45 to 55 %, 0.6 V and rail-to-rail inputs               max 0.5   0.4764  %     ss_cold, 45 % duty, rail-to-rail input, probe=0  mixed B    met
lock_ind stays low while the VCO is stopped and the shaped input runs                           max 0     0             tt                                               schematic  met
One bad sample after ready clears ready                                                         min 1     1             tt                                               schematic  met
Lead-lag filter zero near 8 MHz, so the slow tail fades before ready                            5 to 13   6.655   MHz   ss_cold                                          mixed C    met
==============================================================================================  ========  ======  ====  ===============================================  =========  ======

The specification row of the drawn VCO core is listed below.

=================================================================  =====  =====  ====  =======  =======  ======
Parameter                                                          Limit  Worst  Unit  Corner   Netlist  Status
=================================================================  =====  =====  ====  =======  =======  ======
Spread of consecutive output periods over a ring cycle, extracted  max 5  3.97   ps    ss_cold  mixed D  met
=================================================================  =====  =====  ====  =======  =======  ======

The design row of the drawn VCO core is listed below.

============================================================================  =====  =======  ====  ======  =========  ======
Parameter                                                                     Limit  Worst    Unit  Corner  Netlist    Status
============================================================================  =====  =======  ====  ======  =========  ======
Wiring capacitance of the six ring outputs, largest over smallest, extracted  max 2  0.84759  %     tt      extracted  met
============================================================================  =====  =======  ====  ======  =========  ======

The mixed netlists are made up as follows.

=======  =============================  ===============================================
Netlist  Extracted                      Schematic
=======  =============================  ===============================================
mixed A  pd_half, vco_core, out_buffer  bias, shaper, error_amp, lock_latch, level_conv
mixed B  pd_half, out_buffer            bias, shaper, lock_latch
mixed C  pd_half, out_buffer            bias, error_amp, lock_latch
mixed D  vco_core                       bias, pd_half, lock_latch, out_buffer
=======  =============================  ===============================================
