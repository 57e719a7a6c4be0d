| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static offset, pump drawn and extracted (pump bench) | at most 15 | 14 | ps | tt sample 2 | 9.5 | 14 | met |
