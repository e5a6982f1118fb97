| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole receiver at 1,000 cycles/s | at most 2 | 0.065 | % | tt | 0.065 | 0.065 | met on the schematic |
| Input noise | at most 3 | 1.25 | pA/rtHz | ff_hot | 1.24 | 1.25 | met on the schematic |
