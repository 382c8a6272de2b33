| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| settle | at most 1 | 1.5 | us | cold | 0.5 | 1.5 | missed on the schematic |
| leak | at most 40 | 12 | uA | hot | 12 | 12 | met on the schematic |
| hits | at least 1, at most 1 | 1 |  | hot sample 1 | 1 | 1 | met on the schematic |
