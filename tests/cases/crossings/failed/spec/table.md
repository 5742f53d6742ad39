| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref settled after power-down is released | at most 40 |  | us |  |  |  | not measured |
