| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref settled after power-down is released | at most 40 | 52.25 | us | ss_cold_5v5 vdd=5.5 | 38.5 | 52.25 | missed |
