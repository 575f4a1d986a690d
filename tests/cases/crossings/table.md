| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Phase margin of the comparator's first-stage common-mode loop | at least 55 | 93.085 | deg | tt | 93.085 | 93.085 | met on the schematic |
