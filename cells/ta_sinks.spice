.subckt ta_sinks X1 X2A X2B VBN VSS
* Written by gen_sinks.py, so change the script rather than this file

* Common-centroid plan, one letter per unit, D dummy, 1 to 4 the IB1 groups on X1
* and A, B the IB2 units on X2A and X2B. Rows are listed top to bottom.
*   D D D D D D D D D D D D D
*   D 1 2 3 4 1 2 3 4 1 2 3 D
*   D 4 1 2 3 4 1 2 3 4 1 2 D
*   D 3 4 1 2 3 A 4 1 2 3 4 D
*   D 4 3 2 1 4 B 3 2 1 4 3 D
*   D 2 1 4 3 2 1 4 3 2 1 4 D
*   D 3 2 1 4 3 2 1 4 3 2 1 D
*   D D D D D D D D D D D D D

* ROW 1
XMD1 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD2 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD3 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD4 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD5 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD6 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD7 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD8 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD9 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD10 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD11 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD12 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD13 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge

* ROW 2
XMD14 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XM1G1U1 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U1 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U1 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U1 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U2 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U2 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U2 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U2 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U3 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U3 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U3 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XMD15 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge

* ROW 3
XMD16 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XM1G4U3 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U4 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U4 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U4 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U4 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U5 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U5 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U5 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U5 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U6 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U6 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XMD17 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge

* ROW 4
XMD18 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XM1G3U6 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U6 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U7 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U7 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U7 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM2A X2A VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB2a unit, 5 uA, 80 um2 at Vov 0.2 V for offset and a low drain
XM1G4U7 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U8 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U8 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U8 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U8 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XMD19 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge

* ROW 5
XMD20 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XM1G4U9 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U9 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U9 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U9 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U10 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM2B X2B VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB2b unit, 5 uA, 80 um2 at Vov 0.2 V for offset and a low drain
XM1G3U10 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U10 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U10 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U11 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U11 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XMD21 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge

* ROW 6
XMD22 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XM1G2U11 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U11 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U12 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U12 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U12 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U12 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U13 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U13 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U13 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U13 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U14 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XMD23 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge

* ROW 7
XMD24 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XM1G3U14 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U14 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U14 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U15 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U15 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U15 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U15 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G4U16 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 4, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G3U16 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 3, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G2U16 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 2, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XM1G1U16 X1 VBN VSS VSS sg13_lv_nmos w=8u l=10u ; IB1 group 1, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain
XMD25 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge

* ROW 8
XMD26 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD27 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD28 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD29 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD30 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD31 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD32 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD33 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD34 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD35 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD36 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD37 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge
XMD38 VSS VSS VSS VSS sg13_lv_nmos w=8u l=10u ; dummy, off, a unit's size for matching at the array edge

.ends
