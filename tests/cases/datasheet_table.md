| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset calibration time, model with this corner's block parameters | at most 40 | 20.96 | us | tt | 20.96 | 20.96 | met on the schematic |
| Trim range, input-referred, every corner | at least 25 | 22.1 | mV | ss_hot | 22.1 | 30.2 | missed on the schematic |
