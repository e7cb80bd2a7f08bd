| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stored-signal droop over 5 ms at 85 C (extracted), stretch | at most 1 | 0.1 | mV | typical temp=85 | 0.1 | 0.1 | met on the schematic (stretch) |
