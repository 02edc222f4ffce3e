* dac_fine: steps of 1.7 % of IC_COPY, sourced at IF for the fast bias input
.subckt dac_fine IC_COPY F4 F3 F2 F1 F0 IF VDD VSS

* MIRRORS
XMIRROR IC_COPY SUM IF VDD VSS dac_fine_mirror

* KEEP-ALIVE
* One unit always on keeps the PMOS sum pair conducting at fine code 0, so a step out of code 0
* does not wait for SUM to slew up from cut-off: the beat error 8 T_ref after a fine MSB step fell
* from 0.22 to 0.17 beats at tt (settle bench, 4/4 units). IF carries one unit at code 0, so the
* trim's fine code is one lower; two and three units gave 0.168 and 0.167.
XKEEP IC_COPY VDD SUM VSS dac_fine_unit

* BIT 4
XBIT4_1 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_2 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_3 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_4 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_5 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_6 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_7 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_8 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_9 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_10 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_11 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_12 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_13 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_14 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_15 IC_COPY F4 SUM VSS dac_fine_unit
XBIT4_16 IC_COPY F4 SUM VSS dac_fine_unit

* BIT 3
XBIT3_1 IC_COPY F3 SUM VSS dac_fine_unit
XBIT3_2 IC_COPY F3 SUM VSS dac_fine_unit
XBIT3_3 IC_COPY F3 SUM VSS dac_fine_unit
XBIT3_4 IC_COPY F3 SUM VSS dac_fine_unit
XBIT3_5 IC_COPY F3 SUM VSS dac_fine_unit
XBIT3_6 IC_COPY F3 SUM VSS dac_fine_unit
XBIT3_7 IC_COPY F3 SUM VSS dac_fine_unit
XBIT3_8 IC_COPY F3 SUM VSS dac_fine_unit

* BIT 2
XBIT2_1 IC_COPY F2 SUM VSS dac_fine_unit
XBIT2_2 IC_COPY F2 SUM VSS dac_fine_unit
XBIT2_3 IC_COPY F2 SUM VSS dac_fine_unit
XBIT2_4 IC_COPY F2 SUM VSS dac_fine_unit

* BIT 1
XBIT1_1 IC_COPY F1 SUM VSS dac_fine_unit
XBIT1_2 IC_COPY F1 SUM VSS dac_fine_unit

* BIT 0
XBIT0_1 IC_COPY F0 SUM VSS dac_fine_unit

* ESTIMATED WIRE LOAD
* gate lines about 0.4 mm along the unit row, the output about 0.3 mm, at 0.1 fF/um
cwvn IC_COPY VSS 40f
cwsum SUM VSS 40f
cwif IF VSS 30f

.ends dac_fine
