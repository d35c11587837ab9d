<!-- signoff table of the small test project -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Loop gain | at least 10 | 12.5 | dB | ss_cold fref=1140000000.0 | 12.5 | 19 | met on the schematic |
| Delay after enable | at most 5 | 6.25 | ns | ff_hot full=1 | 3 | 6.25 | missed on the schematic |
| Offset under mismatch | at least -15, at most 15 | -20.5 | ps | tt, 3sigma of 16 samples | -30 | 10 | missed on the schematic (stretch) |
| Model against transistors | at most 25 |  | % |  |  |  | not measured |
| Hold-off \| after a bad sample | at least 12, at most 20 | 19.5 | ns | tt | 14 | 19.5 | met |
