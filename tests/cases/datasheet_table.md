| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential gain | at least 1.98, at most 2.02 | 2.0251 | V/V | slow | 1.9907 | 2.0251 | missed on the schematic |
| \|settling error\| | at most 0.8 | 0.79 | mV | fast | 0.25 | 0.79 | met on the schematic |
| supply rejection | at least 40 | 43 | dB | tt sample 2 | 43 | 47 | met on the schematic |
| noise at 85 C | at most 200 | 205.2 | uVrms | fast temp=85 | 193.3 | 205.2 | missed on the schematic |
| model against transistors | at most 2 |  | mV |  |  |  | not measured |
| QFG distance | at least -2, at most 2 | -3.5 | mV | tt | -3.5 | 2.5 | missed on the schematic |
