| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole receiver at 1,000 cycles/s | at most 2 | 0.065 | % | tt |
