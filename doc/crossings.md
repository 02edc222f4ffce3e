# Results of `make crossings`

Written by tools/record_sim.py from the run of 2026-12-22 on commit 1675727, on the schematic (the drawn core is not simulated), with every failure as the run printed it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion error over the range, transistors, typical | at most 1 | 1 | LSB | ff_cold_low | 1 | 1 | met on the schematic |
| Conversion error over the range, transistors | at most 1 | 1 | LSB | ff_cold_low | 1 | 1 | met on the schematic |
| Zero-interval offset, untrimmed, transistors | at least -1, at most 1 | 0.125 | LSB | ff_cold_low | -0.125 | 0.125 | met on the schematic |
| Valid code after start for a 900 ps interval, transistors | at most 30 | 30.434 | ns | ff_cold_low | 26.368 | 30.434 | missed on the schematic |
| Code error for a 900 ps interval, transistors | at most 1 | 0.50088 | LSB | ff_hot_low | 0.10584 | 0.50088 | met on the schematic |
| Largest difference between the codes of one probe interval converted after reset, after an overflow and after a lost STOP, schematic | at most 0 | 1 | codes | ss_hot_high | 0 | 1 | missed on the schematic |
| Stage gain while converting against the free-running LSB, schematic | at least -1, at most 1 | -1.1338 | % | ss_hot_low | -1.1338 | -0.083202 | missed on the schematic |
| Smallest distance from STROBE to a slow tap crossing, schematic | at least 60 | 0.79948 | ps | ss_hot_low | 0.79948 | 97.977 | missed on the schematic |
| CODE settled before VALID rises, schematic | at least 1 | 0.92193 | ns | ss_hot_high | 0.92193 | 1.74 | missed on the schematic |
| Result register inputs settled before LOAD, schematic | at least 2 | 2.1644 | ns | ss_hot_high | 2.1644 | 4.6512 | met on the schematic |
| Re-arm done before the next REF edge, after a test, an overflow or a lost STOP, schematic | at least 4 | 3.7345 | ns | ff_cold_low | 3.7345 | 7.0117 | missed on the schematic |
| Zero-interval offset at nominal devices, schematic | at least -0.3, at most 0.3 | 0.125 | LSB | ff_cold_low | -0.125 | 0.125 | met on the schematic |
| Faster ring at coarse code 16, where the search starts, schematic | at most 300 | 276.49 | MHz | ff_cold_low | 223.97 | 276.49 | met on the schematic |
| Rising less falling free-running LSB, schematic | at most 1.5 | 6.8839 | ps | ss_hot_low | 0.1121 | 6.8839 | missed on the schematic (stretch) |

