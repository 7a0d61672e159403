* current-starved window delay line
.subckt delay_line WIN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RND S SB VBND VBNR VDD VSS

* starving mirror finger counts
* Each finger is a copy of the bias block's 2u/4u diode, so the starving current at typical
* is (ndir + nrep) uA. Keep the sum at 4 when the blend is retuned, otherwise every T_S
* scales by 4/(ndir + nrep).
.param ndir=3 nrep=1

* WIN buffer
XMW1N win_b WIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ input through 1k
XMW1P win_b WIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMW2N win_d win_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMW2P win_d win_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMW3N win_e win_d VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMW3P win_e win_d VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* starving mirrors and steering pair
* The mirror current is never switched off. Outside the window it is steered to VDD, because
* a mirror whose drain collapses kicks VBND and VBNR by about 40 mV when it restarts, which
* shifts T_S(0) by about 5 ns and makes the step depend on the corner. The steering pair is
* long and narrow, so tq sits near the diode voltage of the bias block and the mirror ratio
* holds within 3.5% over the corners.
XMDIR tq VBND VSS VSS sg13_lv_nmos w={ndir*2e-6} l=4u ng={ndir} as={ndir*0.6e-12} ad={ndir*0.6e-12} ps={ndir*4.6e-6} pd={ndir*4.6e-6}
XMREP tq VBNR VSS VSS sg13_lv_nmos w={nrep*2e-6} l=4u ng={nrep} as={nrep*0.6e-12} ad={nrep*0.6e-12} ps={nrep*4.6e-6} pd={nrep*4.6e-6}
XMDIS tn win_d tq VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ VGS about 0.85 V at 4 uA
XMSTR VDD win_e tq VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ same as XMDIS, so tq stays put

* timing node
XMRST tn open VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ small junction on tn
XCFIX tn VSS cap_cmim w=9.88u l=9.88u $ C0 with the parasitics gives T_S(0) = 28 ns
Cwtn tn VSS 5f $ wire estimate

* binary capacitors
* An off bit has its bottom plate tied to tn by a static PMOS, so nothing toggles onto tn when
* the window opens. Every unit capacitor is its own instance with its own switch pair
* (m follows the weight), which keeps the plate perimeter and the off-state junctions binary.

* CODE0
XMI0N cb0 CODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ input through 1k
XMI0P cb0 CODE0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMO0N on0 cb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMO0P on0 cb0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XC0_1 tn bp0 cap_cmim w=1.72u l=1.72u $ Cu, above the 1.14u minimum
XMS0N bp0 on0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ tau below 0.1 ns
XMS0P bp0 on0 tn VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* CODE1
XMI1N cb1 CODE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI1P cb1 CODE1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMO1N on1 cb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMO1P on1 cb1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XC1_1 tn bp1 cap_cmim w=1.72u l=1.72u
XC1_2 tn bp1 cap_cmim w=1.72u l=1.72u
XMS1N bp1 on1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=2
XMS1P bp1 on1 tn VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=2

* CODE2
XMI2N cb2 CODE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI2P cb2 CODE2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMO2N on2 cb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMO2P on2 cb2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XC2_1 tn bp2 cap_cmim w=1.72u l=1.72u
XC2_2 tn bp2 cap_cmim w=1.72u l=1.72u
XC2_3 tn bp2 cap_cmim w=1.72u l=1.72u
XC2_4 tn bp2 cap_cmim w=1.72u l=1.72u
XMS2N bp2 on2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=4
XMS2P bp2 on2 tn VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=4

* CODE3
XMI3N cb3 CODE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI3P cb3 CODE3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMO3N on3 cb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMO3P on3 cb3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XC3_1 tn bp3 cap_cmim w=1.72u l=1.72u
XC3_2 tn bp3 cap_cmim w=1.72u l=1.72u
XC3_3 tn bp3 cap_cmim w=1.72u l=1.72u
XC3_4 tn bp3 cap_cmim w=1.72u l=1.72u
XC3_5 tn bp3 cap_cmim w=1.72u l=1.72u
XC3_6 tn bp3 cap_cmim w=1.72u l=1.72u
XC3_7 tn bp3 cap_cmim w=1.72u l=1.72u
XC3_8 tn bp3 cap_cmim w=1.72u l=1.72u
XMS3N bp3 on3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
XMS3P bp3 on3 tn VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8

* CODE4
XMI4N cb4 CODE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI4P cb4 CODE4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMO4N on4 cb4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMO4P on4 cb4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XC4_1 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_2 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_3 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_4 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_5 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_6 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_7 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_8 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_9 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_10 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_11 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_12 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_13 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_14 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_15 tn bp4 cap_cmim w=1.72u l=1.72u
XC4_16 tn bp4 cap_cmim w=1.72u l=1.72u
XMS4N bp4 on4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
XMS4P bp4 on4 tn VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16

* CODE5
XMI5N cb5 CODE5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI5P cb5 CODE5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMO5N on5 cb5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMO5P on5 cb5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XC5_1 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_2 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_3 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_4 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_5 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_6 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_7 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_8 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_9 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_10 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_11 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_12 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_13 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_14 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_15 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_16 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_17 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_18 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_19 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_20 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_21 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_22 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_23 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_24 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_25 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_26 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_27 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_28 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_29 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_30 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_31 tn bp5 cap_cmim w=1.72u l=1.72u
XC5_32 tn bp5 cap_cmim w=1.72u l=1.72u
XMS5N bp5 on5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=32
XMS5P bp5 on5 tn VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=32

* RND
XMIRN cbR RND VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMIRP cbR RND VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMORN onR cbR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMORP onR cbR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XCR tn bpR cap_cmim w=1.245u l=1.245u $ half a step, with its own switch junctions
XMSRN bpR onR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMSRP bpR onR tn VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* threshold detector and trip latch
* Once tn trips, the latch holds the window shut until WIN falls and tn is reset at once,
* so the detector never rests at its threshold.
XMD1N det_b tn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMD1P det_b tn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XML1A trip win_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XML1B trip trip_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XML1C l1_x win_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XML1D trip trip_b l1_x VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XML2A trip_b det_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XML2B trip_b trip VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XML2C l2_x det_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XML2D trip_b trip l2_x VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* window, WIN and not tripped
XML3A open win_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XML3B open trip VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XML3C l3_x win_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XML3D open trip l3_x VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMF1N open_b open VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMF1P open_b open VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMF2N open_c open_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMF2P open_c open_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* cascode drivers
XMSN S open_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ about 50 fF of NMOS cascode gates and wire
XMSP S open_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u
XMSBN SB open_c VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ about 60 fF of PMOS cascode gates and wire
XMSBP SB open_c VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u

.ends delay_line
