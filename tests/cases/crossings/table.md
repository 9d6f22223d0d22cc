| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator decision | at most 25 | 1.47 | ns | ss_cold_low | 0.85 | 1.47 | met on the schematic |
