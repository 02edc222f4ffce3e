# Results of `make sweep`

Written by tools/record_sim.py from the run of 2026-12-23 on commit 87419b6, on the schematic, not the drawn core, with every failure as the run printed it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak DNL over fourteen codes at quarter-LSB steps, schematic | at most 0.5 | 0.25 | LSB | tt | 0.25 | 0.25 | met on the schematic (stretch) |
| Peak INL over fourteen codes at quarter-LSB steps, end-point line, schematic | at most 0.5 | 0.25 | LSB | tt | 0.25 | 0.25 | met on the schematic (stretch) |

