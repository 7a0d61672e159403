* Bias currents for one column
.subckt bias IBIAS RST_N VBN VBNC VDD VDDH VSS

* reference diode, the sink's unit device
XMREF vbn0 vbn0 VSS VSS sg13_hv_nmos w=4u l=4u as=1.8p ad=1.8p ps=8.9u pd=8.9u

* cascode bias
* a wide diode stacked on the reference sets VBNC about 0.9 V above VBN and draws no current of its own
XMTOP IBIAS IBIAS vbn0 VSS sg13_hv_nmos w=8u l=1u as=3.6p ad=3.6p ps=16.9u pd=16.9u
XRC IBIAS VBNC VSS rppd w=0.5u l=38u b=0

* VBN filter
* 320 kOhm and 5 pF put the corner near 100 kHz, so the reference noise sampled twice by CDS stays small
XRF vbn0 vbr VSS rhigh w=0.5u l=118u b=0
XCF VBN VSS cap_cmim w=57.7u l=57.7u
* the filter opens while RST_N is low, so the empty capacitor cannot pull the reference diode down
XMSER vbr rsthb VBN VSS sg13_hv_nmos w=1u l=0.45u as=0.45p ad=0.45p ps=2.9u pd=2.9u
* fast start while RST_N is low
* The 1 uA reference alone needs 3.5 us to charge 5 pF, so ten copies of the reference diode, fed 20 copies of
* the 0.5 uA fast-start diode, charge it in under 1 us and are then switched off.
XMBY vbnf rsth VBN VSS sg13_hv_nmos w=1u l=0.45u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMFS vbnf vbnf VSS VSS sg13_hv_nmos w=4u l=4u m=10 as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMFP pcd pc VDDH VDDH sg13_hv_pmos w=2u l=4u m=20 as=0.9p ad=0.9p ps=4.9u pd=4.9u
* the enable sits on the drain side, where its drop costs the mirror nothing
XMFE vbnf rsthb pcd VDDH sg13_hv_pmos w=4u l=0.45u as=1.8p ad=1.8p ps=8.9u pd=8.9u

* RST_N level shifter
* minimum lv inverters; the shifter's output drives only the small filter and start switches
XMI1P rstb RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMI1N rstb RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMI2P rsti rstb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMI2N rsti rstb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.23p ad=0.23p ps=1.9u pd=1.9u
* pull-downs see only VDD on their gates at slow, so they are much stronger than the long pull-ups
XMLS1N rsthb rstb VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMLS2N rsth rsti VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMLS1P rsthb rsth VDDH VDDH sg13_hv_pmos w=0.5u l=2u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMLS2P rsth rsthb VDDH VDDH sg13_hv_pmos w=0.5u l=2u as=0.23p ad=0.23p ps=1.9u pd=1.9u

* fast-start reference
* a 0.5 uA copy into a PMOS diode, drawn only while RST_N is low
XMC1 pce vbn0 VSS VSS sg13_hv_nmos w=2u l=4u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMCE pc rsth pce VSS sg13_hv_nmos w=1u l=0.45u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMC2 pc pc VDDH VDDH sg13_hv_pmos w=2u l=4u as=0.9p ad=0.9p ps=4.9u pd=4.9u

.ends bias
