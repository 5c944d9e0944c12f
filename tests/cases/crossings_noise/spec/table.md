| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| In-band output noise at code 64, 20 Hz to 20 kHz, a .noise estimate of a static code | at most 20 | 8.4793 | nA | ff_hot_1v08_bcs temp=85.0 vdd=1.08 | 8.4793 | 8.4793 | met on the schematic |
| In-band output noise at code 64 at typical, stretch goal | at most 12 | 8.4793 | nA | ff_hot_1v08_bcs temp=85.0 vdd=1.08 | 8.4793 | 8.4793 | met on the schematic (stretch) |
