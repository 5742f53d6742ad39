| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output level at mid code | at least 1.185, at most 1.215 | 1.1871 | V | ss_cold | 1.1871 | 1.2102 | met |
| Output level, every mismatch sample | at least 1.125, at most 1.275 | 1.1802 | V | ss_cold sample 1 | 1.1802 | 1.2061 | met |
| Amplifier offset, sigma | at most 1.5 | 0.508 | mV | ss_cold, sigma of 30 samples | 0.412 | 0.508 | met |
| Rejection at 100 Hz, supply 2.7 to 5.5 V | at least 60 | 116.5 | dB | ff_hot vdd=2.7 | 116.5 | 131.2 | met |
| Model against transistors | at most 0.5 |  | mV |  |  |  | not measured |
| Controller bench failures | at most 0 | 0 | count | tt | 0 | 0 | met |
| Controller setup slack \| slow corner | at least 0 | 12.31 | ns | tt | 12.31 | 12.31 | met |
| Loop gain at 10 Hz (shown) | no limit | 79.9 | dB | ff_hot | 79.9 | 91.4 | measured (stretch) |
| Output error when vok rises | at most 1.2 | 0.176 | mV | ff_hot | 0.0132 | 0.176 | met |
