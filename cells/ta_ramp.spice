.subckt ta_ramp RA RB VTH VDD VSS

* RAMP CAPACITORS
XCA RA VSS cap_cmim w=11.5u l=11.5u ; 200 fF
XCB RB VSS cap_cmim w=11.5u l=11.5u ; 200 fF, drawn as XCA

* THRESHOLD DIVIDER
XRTOP VDD VTH VSS rppd w=1u l=77.6u b=0 ; 20 kOhm segment
XRBOT1 VTH vthmid VSS rppd w=1u l=77.6u b=0 ; 20 kOhm segment
XRBOT2 vthmid VSS VSS rppd w=1u l=77.6u b=0 ; 20 kOhm segment

* VTH DECOUPLING
XCVTH1 VSS VTH VSS VSS sg13_lv_nmos w=20u l=16u ; 3.9 pF gate capacitor
XCVTH2 VSS VTH VSS VSS sg13_lv_nmos w=20u l=16u ; 3.9 pF gate capacitor
XCVTH3 VSS VTH VSS VSS sg13_lv_nmos w=20u l=16u ; 3.9 pF gate capacitor
.ends
