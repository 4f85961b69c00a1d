.subckt ta_switch GA1 GB1 GD1 GA2 NA2 GB2 NB2 PREN RA RB X1 X2A X2B VCN VDD VSS

* PRECHARGE
XPCA RA PREN VDD VDD sg13_lv_pmos w=4u l=0.13u ; brings an over-range node back from below ground within 2 ns of precharge at ss_cold
XPCB RB PREN VDD VDD sg13_lv_pmos w=4u l=0.13u ; mirror of XPCA

* IB1 FIXED CASCODES
* Their gates never move. A branch whose top switch is open has its Y node held
* at X1 by its own cascode in triode, so no intermediate node floats.
XBA YA VCN X1 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ; 7 uA/um at 350 uA keeps VCN below 1.08 V at ss_cold, small channel charge at turn-on
XBB YB VCN X1 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ; mirror of XBA
XBD YD VCN X1 VSS sg13_lv_nmos w=48u l=0.13u ng=16 ; dump twin, so X1 stays put on a hand-over

* IB1 TOP SWITCHES
* Gates swing from VSS to VDD. The split between A and B follows YA against YB,
* which each top device holds to RA against RB divided by its gm/gds.
XTA RA GA1 YA VSS sg13_lv_nmos w=128u l=0.26u ng=16 ; l=0.26u for gm/gds and the gain, wide for a low Vgs at 350 uA so YA stays above X1 plus Vdsat at ss_cold
XTB RB GB1 YB VSS sg13_lv_nmos w=128u l=0.26u ng=16 ; mirror of XTA
XTD VDD GD1 YD VSS sg13_lv_nmos w=128u l=0.26u ng=16 ; dump twin of XTA, so X1 sees the same stack in every phase

* IB2 GATE SWITCHES
XTNA2 VCN GA2 CA2 VSS sg13_lv_nmos w=0.6u l=0.13u ; IB2 cascode gate is 1/64 of an IB1 one, edges uncritical
XTPA2 VCN NA2 CA2 VDD sg13_lv_pmos w=1.2u l=0.13u ; as above
XPDA2 CA2 NA2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; as above
XTNB2 VCN GB2 CB2 VSS sg13_lv_nmos w=0.6u l=0.13u ; mirror of XTNA2
XTPB2 VCN NB2 CB2 VDD sg13_lv_pmos w=1.2u l=0.13u ; mirror of XTPA2
XPDB2 CB2 NB2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; mirror of XPDA2
XTNDA2 VCN NA2 CDA2 VSS sg13_lv_nmos w=0.6u l=0.13u ; dump twin, driven in antiphase
XTPDA2 VCN GA2 CDA2 VDD sg13_lv_pmos w=1.2u l=0.13u ; dump twin, driven in antiphase
XPDDA2 CDA2 GA2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; dump twin, driven in antiphase
XTNDB2 VCN NB2 CDB2 VSS sg13_lv_nmos w=0.6u l=0.13u ; mirror of XTNDA2
XTPDB2 VCN GB2 CDB2 VDD sg13_lv_pmos w=1.2u l=0.13u ; mirror of XTPDA2
XPDDB2 CDB2 GB2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; mirror of XPDDA2

* IB2 CASCODES
XCA2 RA CA2 X2A VSS sg13_lv_nmos w=0.75u l=0.13u ; 5 uA at the IB1 cascodes density
XCB2 RB CB2 X2B VSS sg13_lv_nmos w=0.75u l=0.13u ; mirror of XCA2
XCDA2 VDD CDA2 X2A VSS sg13_lv_nmos w=0.75u l=0.13u ; dump twin of XCA2
XCDB2 VDD CDB2 X2B VSS sg13_lv_nmos w=0.75u l=0.13u ; dump twin of XCB2
.ends ta_switch
