| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset calibration time | at most 40 | 20.96 | us | tt |
