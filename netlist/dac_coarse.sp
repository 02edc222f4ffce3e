* dac_coarse: cascoded PMOS unit sources, I = I0 + code x Iu on IC_S and IC_F, a quarter copy on IC_COPY
.subckt dac_coarse IREF D4 D3 D2 D1 D0 CAL_DONE IC_S IC_F IC_COPY VDD VSS

* REFERENCE LEG, 19 UNITS, OUTPUTS ON VG
* IREF leaves VG through the drop resistor in dac_coarse_ref, so the cascode gate line IREF sits
* one drop below VG and every source keeps its saturation margin. The leg is made of the units
* themselves, so Iu is IREF / 19 at every corner.
XREF1 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF2 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF3 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF4 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF5 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF6 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF7 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF8 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF9 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF10 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF11 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF12 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF13 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF14 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF15 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF16 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF17 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF18 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XREF19 VG IREF VSS VDD VSS VG VDD VSS dac_coarse_unit
XDROP VG IREF CAL_DONE VDD VSS dac_coarse_ref

* SWITCH LINES
* Unselected units dump to VSS while CAL_DONE is low, so the gate lines see the same load at every
* code, and lose their supply once it is high
XCTRL4 D4 CAL_DONE seln4 dumpn4 off4 VDD VSS dac_coarse_ctrl
XCTRL3 D3 CAL_DONE seln3 dumpn3 off3 VDD VSS dac_coarse_ctrl
XCTRL2 D2 CAL_DONE seln2 dumpn2 off2 VDD VSS dac_coarse_ctrl
XCTRL1 D1 CAL_DONE seln1 dumpn1 off1 VDD VSS dac_coarse_ctrl
XCTRL0 D0 CAL_DONE seln0 dumpn0 off0 VDD VSS dac_coarse_ctrl

* OFFSET I0, 34 UNITS A SIDE, ALWAYS ON
XBASE_S1 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F1 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S2 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F2 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S3 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F3 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S4 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F4 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S5 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F5 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S6 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F6 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S7 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F7 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S8 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F8 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S9 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F9 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S10 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F10 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S11 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F11 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S12 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F12 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S13 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F13 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S14 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F14 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S15 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F15 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S16 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F16 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S17 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F17 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S18 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F18 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S19 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F19 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S20 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F20 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S21 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F21 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S22 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F22 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S23 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F23 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S24 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F24 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S25 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F25 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S26 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F26 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S27 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F27 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S28 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F28 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S29 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F29 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S30 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F30 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S31 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F31 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S32 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F32 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S33 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F33 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit
XBASE_S34 VG IREF VSS VDD VSS IC_S VDD VSS dac_coarse_unit
XBASE_F34 VG IREF VSS VDD VSS IC_F VDD VSS dac_coarse_unit

* BIT 4, SLOW AND FAST INTERLEAVED
XBIT4_S1 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F1 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S2 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F2 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S3 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F3 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S4 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F4 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S5 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F5 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S6 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F6 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S7 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F7 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S8 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F8 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S9 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F9 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S10 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F10 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S11 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F11 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S12 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F12 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S13 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F13 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S14 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F14 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S15 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F15 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit
XBIT4_S16 VG IREF seln4 dumpn4 off4 IC_S VDD VSS dac_coarse_unit
XBIT4_F16 VG IREF seln4 dumpn4 off4 IC_F VDD VSS dac_coarse_unit

* BIT 3, SLOW AND FAST INTERLEAVED
XBIT3_S1 VG IREF seln3 dumpn3 off3 IC_S VDD VSS dac_coarse_unit
XBIT3_F1 VG IREF seln3 dumpn3 off3 IC_F VDD VSS dac_coarse_unit
XBIT3_S2 VG IREF seln3 dumpn3 off3 IC_S VDD VSS dac_coarse_unit
XBIT3_F2 VG IREF seln3 dumpn3 off3 IC_F VDD VSS dac_coarse_unit
XBIT3_S3 VG IREF seln3 dumpn3 off3 IC_S VDD VSS dac_coarse_unit
XBIT3_F3 VG IREF seln3 dumpn3 off3 IC_F VDD VSS dac_coarse_unit
XBIT3_S4 VG IREF seln3 dumpn3 off3 IC_S VDD VSS dac_coarse_unit
XBIT3_F4 VG IREF seln3 dumpn3 off3 IC_F VDD VSS dac_coarse_unit
XBIT3_S5 VG IREF seln3 dumpn3 off3 IC_S VDD VSS dac_coarse_unit
XBIT3_F5 VG IREF seln3 dumpn3 off3 IC_F VDD VSS dac_coarse_unit
XBIT3_S6 VG IREF seln3 dumpn3 off3 IC_S VDD VSS dac_coarse_unit
XBIT3_F6 VG IREF seln3 dumpn3 off3 IC_F VDD VSS dac_coarse_unit
XBIT3_S7 VG IREF seln3 dumpn3 off3 IC_S VDD VSS dac_coarse_unit
XBIT3_F7 VG IREF seln3 dumpn3 off3 IC_F VDD VSS dac_coarse_unit
XBIT3_S8 VG IREF seln3 dumpn3 off3 IC_S VDD VSS dac_coarse_unit
XBIT3_F8 VG IREF seln3 dumpn3 off3 IC_F VDD VSS dac_coarse_unit

* BIT 2, SLOW AND FAST INTERLEAVED
XBIT2_S1 VG IREF seln2 dumpn2 off2 IC_S VDD VSS dac_coarse_unit
XBIT2_F1 VG IREF seln2 dumpn2 off2 IC_F VDD VSS dac_coarse_unit
XBIT2_S2 VG IREF seln2 dumpn2 off2 IC_S VDD VSS dac_coarse_unit
XBIT2_F2 VG IREF seln2 dumpn2 off2 IC_F VDD VSS dac_coarse_unit
XBIT2_S3 VG IREF seln2 dumpn2 off2 IC_S VDD VSS dac_coarse_unit
XBIT2_F3 VG IREF seln2 dumpn2 off2 IC_F VDD VSS dac_coarse_unit
XBIT2_S4 VG IREF seln2 dumpn2 off2 IC_S VDD VSS dac_coarse_unit
XBIT2_F4 VG IREF seln2 dumpn2 off2 IC_F VDD VSS dac_coarse_unit

* BIT 1, SLOW AND FAST INTERLEAVED
XBIT1_S1 VG IREF seln1 dumpn1 off1 IC_S VDD VSS dac_coarse_unit
XBIT1_F1 VG IREF seln1 dumpn1 off1 IC_F VDD VSS dac_coarse_unit
XBIT1_S2 VG IREF seln1 dumpn1 off1 IC_S VDD VSS dac_coarse_unit
XBIT1_F2 VG IREF seln1 dumpn1 off1 IC_F VDD VSS dac_coarse_unit

* BIT 0, SLOW AND FAST INTERLEAVED
XBIT0_S1 VG IREF seln0 dumpn0 off0 IC_S VDD VSS dac_coarse_unit
XBIT0_F1 VG IREF seln0 dumpn0 off0 IC_F VDD VSS dac_coarse_unit

* QUARTER COPY
* I0 / 4 and bits 4 to 2 from whole units, the rest of I0 / 4 and bits 1 and 0 from quarter units
XCOPY_BASE1 VG IREF VSS VDD VSS IC_COPY VDD VSS dac_coarse_unit
XCOPY_BASE2 VG IREF VSS VDD VSS IC_COPY VDD VSS dac_coarse_unit
XCOPY_BASE3 VG IREF VSS VDD VSS IC_COPY VDD VSS dac_coarse_unit
XCOPY_BASE4 VG IREF VSS VDD VSS IC_COPY VDD VSS dac_coarse_unit
XCOPY_BASE5 VG IREF VSS VDD VSS IC_COPY VDD VSS dac_coarse_unit
XCOPY_BASE6 VG IREF VSS VDD VSS IC_COPY VDD VSS dac_coarse_unit
XCOPY_BASE7 VG IREF VSS VDD VSS IC_COPY VDD VSS dac_coarse_unit
XCOPY_BASE8 VG IREF VSS VDD VSS IC_COPY VDD VSS dac_coarse_unit
XCOPY_BASEQ1 VG IREF VSS VDD VSS IC_COPY VDD VSS dac_coarse_quarter
XCOPY_BASEQ2 VG IREF VSS VDD VSS IC_COPY VDD VSS dac_coarse_quarter
XCOPY_BIT4_1 VG IREF seln4 dumpn4 off4 IC_COPY VDD VSS dac_coarse_unit
XCOPY_BIT4_2 VG IREF seln4 dumpn4 off4 IC_COPY VDD VSS dac_coarse_unit
XCOPY_BIT4_3 VG IREF seln4 dumpn4 off4 IC_COPY VDD VSS dac_coarse_unit
XCOPY_BIT4_4 VG IREF seln4 dumpn4 off4 IC_COPY VDD VSS dac_coarse_unit
XCOPY_BIT3_1 VG IREF seln3 dumpn3 off3 IC_COPY VDD VSS dac_coarse_unit
XCOPY_BIT3_2 VG IREF seln3 dumpn3 off3 IC_COPY VDD VSS dac_coarse_unit
XCOPY_BIT2_1 VG IREF seln2 dumpn2 off2 IC_COPY VDD VSS dac_coarse_unit
XCOPY_BIT1_1 VG IREF seln1 dumpn1 off1 IC_COPY VDD VSS dac_coarse_quarter
XCOPY_BIT1_2 VG IREF seln1 dumpn1 off1 IC_COPY VDD VSS dac_coarse_quarter
XCOPY_BIT0_1 VG IREF seln0 dumpn0 off0 IC_COPY VDD VSS dac_coarse_quarter

* ESTIMATED WIRE LOAD
* gate lines about 1.2 mm along the unit row, switch lines about 0.5 mm, outputs about 0.3 mm,
* at 0.1 fF/um
cwvg VG VSS 120f
cwvc IREF VSS 120f
cwseln4 seln4 VSS 50f
cwseln3 seln3 VSS 50f
cwseln2 seln2 VSS 50f
cwseln1 seln1 VSS 50f
cwseln0 seln0 VSS 50f
cwdumpn4 dumpn4 VSS 50f
cwdumpn3 dumpn3 VSS 50f
cwdumpn2 dumpn2 VSS 50f
cwdumpn1 dumpn1 VSS 50f
cwdumpn0 dumpn0 VSS 50f
cwoff4 off4 VSS 50f
cwoff3 off3 VSS 50f
cwoff2 off2 VSS 50f
cwoff1 off1 VSS 50f
cwoff0 off0 VSS 50f
cwos IC_S VSS 30f
cwof IC_F VSS 30f
cwoc IC_COPY VSS 30f

.ends dac_coarse
