# Results of `make crossings`

Written by tools/record_sim.py from the run of 2026-12-23 on commit 87419b6, on the schematic, not the drawn core, with every failure as the run printed it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion error over the range, transistors, typical | at most 1 | 1 | LSB | ff_cold_low | 1 | 1 | met on the schematic |
| Conversion error over the range, transistors | at most 1 | 1 | LSB | ff_cold_low | 1 | 1 | met on the schematic |
| Zero-interval offset, untrimmed, transistors | at least -1, at most 1 | -0.375 | LSB | ff_cold_low | -0.375 | -0.125 | met on the schematic |
| Valid code after start for a 900 ps interval, transistors | at most 30 | 29.836 | ns | ff_hot_low | 26.354 | 29.836 | met on the schematic |
| Code error for a 900 ps interval, transistors | at most 1 | 0.92392 | LSB | ff_cold_low | 0.1006 | 0.92392 | met on the schematic |
| Largest difference between the codes of one probe interval converted after reset, after an overflow and after a lost STOP, schematic | at most 0 | 2 | codes | ss_hot_high | 0 | 2 | missed on the schematic |
| Stage gain while converting against the free-running LSB, schematic | at least -1, at most 1 | -1.0897 | % | ss_hot_low | -1.0897 | 0.20435 | missed on the schematic |
| Smallest distance from STROBE to a slow tap crossing, schematic | at least 60 | 0.92747 | ps | ss_hot_low | 0.92747 | 99.277 | missed on the schematic |
| CODE settled before VALID rises, schematic | at least 1 | 0.92384 | ns | ss_hot_high | 0.92384 | 1.7387 | missed on the schematic |
| Result register inputs settled before LOAD, schematic | at least 2 | 2.1196 | ns | ss_hot_high | 2.1196 | 4.6625 | met on the schematic |
| Re-arm done before the next REF edge, after a test, an overflow or a lost STOP, schematic | at least 4 | 3.7374 | ns | ff_cold_low | 3.7374 | 7.0139 | missed on the schematic |
| Zero-interval offset at nominal devices, schematic | at least -0.3, at most 0.3 | -0.375 | LSB | ff_cold_low | -0.375 | -0.125 | missed on the schematic |
| Faster ring at coarse code 16, where the search starts, schematic | at most 300 | 277.65 | MHz | ff_cold_low | 224.92 | 277.65 | met on the schematic |
| Rising less falling free-running LSB, schematic | at most 1.5 | 6.923 | ps | ss_hot_low | 0.19782 | 6.923 | missed on the schematic (stretch) |

