| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vref at mid code, typical | at least 1.185, at most 1.215 | 1.1987 | V | ss_cold_5v5 | 1.1987 | 1.1987 | met |
| Drop across the series RC filter | at most 0.1 | 0.058349 | V | ss_cold_5v5 | 0.058349 | 0.058349 | met |
