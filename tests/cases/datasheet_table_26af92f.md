<!-- results table of the CI run of commit 26af92f, as the README gives it -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Locks from enable at 1.2 GHz, typical corner | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Locks from enable at 1.2 GHz | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Locks from enable at 1.14 and 1.26 GHz, with the corner's coarse code | at least 1 | 1 |  | tt fref=1140000000.0 | 1 | 1 | met on the schematic |
| Ready after enable | at most 150 | 83.041 | ns | tt | 73.041 | 83.041 | met on the schematic |
| Phase error after ready, from its final value | at most 30 | 1.7574 | ps | ss_cold | 0.16885 | 1.7574 | met on the schematic |
| Static phase error from quadrature, untrimmed | at least -15, at most 15 | 4.7935 | ps | ff_hot | 1.7395 | 4.7935 | met on the schematic |
| Static phase error from quadrature at 1.14 and 1.26 GHz, untrimmed | at least -15, at most 15 | 7.2412 | ps | ff_hot fref=1260000000.0 | -2.0036 | 7.2412 | met on the schematic |
| Output swing, peak-to-peak differential, 100 fF per side | at least 300 | 581.96 | mV | ss_cold | 581.96 | 742.42 | met on the schematic |
| Supply power, locked | at most 18 | 12.707 | mW | tt | 12.707 | 12.707 | met on the schematic |
| Output TIE against the input for 80 ns after ready, 30 mV 25 MHz supply ripple | at most 20 | 16.087 | ps | ss_cold | 11.099 | 16.087 | met on the schematic |
| Supply current powered down, bench clock held | at most 5 | 3.0928 | uA | ff_hot | 3.0928 | 3.0928 | met on the schematic |
| Output phase overshoot after an input phase step, locked | at most 25 | 14.03 | % | ff_hot | 12.944 | 14.03 | met on the schematic |
| Reference start-up, after enable and after a supply ramp | at most 50 | 37.96 | ns | ss_cold | 30.86 | 37.96 | met on the schematic |
| Reference current after start-up, clear of the zero state | at least 5 | 16.557 | uA | ss_cold | 16.557 | 24.772 | met on the schematic |
| Phase margin of the swing-control loop that sets the tail bias | at least 45 | 55.137 | deg | ff_hot | 55.137 | 63.915 | met on the schematic |
| Phase margin of the shaper's duty loop | at least 45 | 52.844 | deg | ss_cold | 52.844 | 60.738 | met on the schematic |
| Ready after enable, every mismatch sample | at most 150 | 113.04 | ns | tt sample 9 | 73.041 | 113.04 | met on the schematic |
| Static phase error under mismatch, mean and three sigma, untrimmed | at least -15, at most 15 | 55.05 | ps | tt, 3sigma of 16 samples | -47.809 | 55.05 | missed on the schematic (stretch) |
| Model wake-to-lock time against the transistors | at most 25 |  | % |  |  |  | not measured |
| Lock detector bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| Lock detector reset test, unknown outputs | at most 0 |  |  |  |  |  | not measured |
| Lock detector routed, violations | at most 0 |  |  |  |  |  | not measured |
| Lock detector setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Lock detector hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| lock_ind returns high 12 to 20 ns after one bad sample | at least 12, at most 20 | 17.404 | ns | ss_cold | 15.226 | 17.404 | met on the schematic |
| No ready while the shaped input is stuck high and the VCO runs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| No ready while the shaped input is stuck low and the VCO runs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest voltage across two terminals of an input-path device, powered down, rail-to-rail input | at most 1.98 | 1.9267 | V | ff_hot | 1.5275 | 1.9267 | met on the schematic |
| Largest voltage across two terminals of an input-path device, through wake, rail-to-rail input | at most 1.98 | 1.9268 | V | ff_hot full=1 | 1.5276 | 1.9268 | met on the schematic |
| Lowest control common mode of the VCO from enable to the input step | at least 1 | 1.0809 | V | ss_cold | 1.0809 | 1.2919 | met on the schematic |
| Shaped duty error from 50 %, input duty 45 to 55 %, 0.6 V and rail-to-rail inputs | at most 0.5 | 0.4764 | % | ss_cold duty=45 full=1 probe=0 | 0.012 | 0.4764 | met on the schematic |
| lock_ind stays low while the VCO is stopped and the shaped input runs | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| One bad sample after ready clears ready | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
