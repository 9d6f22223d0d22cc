| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator decision | at most 25 | 1.47 | ns | ss_cold_low | 0.85 | 1.47 | met on the schematic |
| peak \|drain-to-source\| voltage | at most 5.5 | 2.08 | V | ff_hot_low | 1.26 | 2.08 | met on the schematic |
