| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply power with LO on, bench reference excluded | at most 8 | 7.7857 | mW | tt | 7.7857 | 7.7857 | met on the schematic |
