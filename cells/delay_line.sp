* Window delay line, timed by a replica of the core inverter
.subckt delay_line WIN SSIG CMPCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RND S VDD VSS

* WIN buffer and replica gate step, minimum-size logic
XMW1N win_b WIN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ input through 1k
XMW1P win_b WIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMW2N win_d win_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMW2P win_d win_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMW3N step_n win_d VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMW3P step_n win_d VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* the detector's clamp and offset step, from WIN, minimum-size logic
* The clamps open on hold and hold_b two gates after WIN rises, as the replica's clamp opens and before its
* gate step. Two inverters later the offset step moves din, and two after that the second stage is enabled, so
* neither edge can reach a node that is still clamped. Released with AZ instead, din drifted with the leakage
* at 125 C for the 15 ns before WIN, and for 150 ns in the chain bench's stretched row, and the settling
* figure read 0.517% at fast.
XMA1N hold_b win_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMA1P hold_b win_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMA2N hold hold_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMA2P hold hold_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMA3N hold_d hold_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMA3P hold_d hold_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMA4N ofs hold_d VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMA4P ofs hold_d VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMA5N ofs_n ofs VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMA5P ofs_n ofs VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMA6N enable ofs_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMA6P enable ofs_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMA7N enable_b enable VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMA7P enable_b enable VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* power gate
* SSIG sets the latch through an hv NMOS, the only device here that sees its 3.3 V level. The replica and the
* detector's first stage then settle, clamped, for the 310 ns to WIN, which a clamp from ORST alone could not do.
* The latch is cleared when the window trips or, for a window cut by WIN, by CMPCLK.
XMEH en_b SSIG VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.27p ad=0.27p ps=2.1u pd=2.1u $ near minimum hv, strong enough against the weak latch
XMER1 en trip VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMER2 en CMPCLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ input through 1k
XMEL1P en en_b VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ weak, so set and clear win
XMEL1N en en_b VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMEL2P en_b en VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMEL2N en_b en VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMEP vsp en_b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.8p ad=1.8p ps=8.9u pd=8.9u $ a few mV at the fast corner's current
XMEN vsn en VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.9p ad=0.9p ps=4.9u pd=4.9u

* replica integrator
* one unit of a core inverter, at the core's own W and L, so a quarter of its current at the same inversion level
XMRP1 t gr vsp VDD sg13_lv_pmos w=1.5u l=2.7u ng=1 as=0.675p ad=0.675p ps=3.9u pd=3.9u
XMRN1 t gr vsn VSS sg13_lv_nmos w=0.5u l=2.7u ng=1 as=0.225p ad=0.225p ps=1.9u pd=1.9u
* The clamp holds the replica at its own trip point until WIN rises, one and two gates before the gate step.
* Released with AZ, the replica integrated its release step over the 15 ns before the window, and over 150 ns
* in the chain bench's stretched row, whose window came out 0.7% shorter. At 0.15 um the clamp was too weak at
* mid-rail at slow to settle XCG in the 300 ns from SSIG, and the window depended on the previous rows.
XMRCN gr win_b t VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRCP gr win_d t VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The gate steps down by about 2% of VDD when WIN rises, near the core's gate swing on the 50 mV calibration
* step. XCG is about ten times the replica's gate capacitance, so the step is set by MIM capacitors.
XCK1 gr step_n cap_cmim w=1.72u l=1.72u
XCK2 gr step_n cap_cmim w=1.72u l=1.72u
XCG gr VSS cap_cmim w=16.1u l=16.1u

* timing node
XCFIX t VSS cap_cmim w=7.9u l=7.9u $ with the parasitics and the detector's delay, the largest step stays under 2.4%
Cwt t VSS 5f $ wire estimate

* binary capacitors
* An off bit's bottom plate is tied to t, so it carries no charge when t moves. The tie is an NMOS, because
* t sits near 0.5 V, where a PMOS would be off at slow. Every unit is its own instance; its switch pair is
* one device with m as the weight, so the switch parasitics stay binary.

* CODE0
XMI0N cb0 CODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ input through 1k
XMI0P cb0 CODE0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMO0N on0 cb0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMO0P on0 cb0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XC0_1 t bp0 cap_cmim w=1.72u l=1.72u $ unit, 4.7 fF
XMS0N bp0 on0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMS0T bp0 cb0 t VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* CODE1
XMI1N cb1 CODE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI1P cb1 CODE1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMO1N on1 cb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMO1P on1 cb1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XC1_1 t bp1 cap_cmim w=1.72u l=1.72u
XC1_2 t bp1 cap_cmim w=1.72u l=1.72u
XMS1N bp1 on1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=2
XMS1T bp1 cb1 t VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=2

* CODE2
XMI2N cb2 CODE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI2P cb2 CODE2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMO2N on2 cb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMO2P on2 cb2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XC2_1 t bp2 cap_cmim w=1.72u l=1.72u
XC2_2 t bp2 cap_cmim w=1.72u l=1.72u
XC2_3 t bp2 cap_cmim w=1.72u l=1.72u
XC2_4 t bp2 cap_cmim w=1.72u l=1.72u
XMS2N bp2 on2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=4
XMS2T bp2 cb2 t VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=4

* CODE3
XMI3N cb3 CODE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI3P cb3 CODE3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMO3N on3 cb3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMO3P on3 cb3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XC3_1 t bp3 cap_cmim w=1.72u l=1.72u
XC3_2 t bp3 cap_cmim w=1.72u l=1.72u
XC3_3 t bp3 cap_cmim w=1.72u l=1.72u
XC3_4 t bp3 cap_cmim w=1.72u l=1.72u
XC3_5 t bp3 cap_cmim w=1.72u l=1.72u
XC3_6 t bp3 cap_cmim w=1.72u l=1.72u
XC3_7 t bp3 cap_cmim w=1.72u l=1.72u
XC3_8 t bp3 cap_cmim w=1.72u l=1.72u
XMS3N bp3 on3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8
XMS3T bp3 cb3 t VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=8

* CODE4
XMI4N cb4 CODE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI4P cb4 CODE4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMO4N on4 cb4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMO4P on4 cb4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XC4_1 t bp4 cap_cmim w=1.72u l=1.72u
XC4_2 t bp4 cap_cmim w=1.72u l=1.72u
XC4_3 t bp4 cap_cmim w=1.72u l=1.72u
XC4_4 t bp4 cap_cmim w=1.72u l=1.72u
XC4_5 t bp4 cap_cmim w=1.72u l=1.72u
XC4_6 t bp4 cap_cmim w=1.72u l=1.72u
XC4_7 t bp4 cap_cmim w=1.72u l=1.72u
XC4_8 t bp4 cap_cmim w=1.72u l=1.72u
XC4_9 t bp4 cap_cmim w=1.72u l=1.72u
XC4_10 t bp4 cap_cmim w=1.72u l=1.72u
XC4_11 t bp4 cap_cmim w=1.72u l=1.72u
XC4_12 t bp4 cap_cmim w=1.72u l=1.72u
XC4_13 t bp4 cap_cmim w=1.72u l=1.72u
XC4_14 t bp4 cap_cmim w=1.72u l=1.72u
XC4_15 t bp4 cap_cmim w=1.72u l=1.72u
XC4_16 t bp4 cap_cmim w=1.72u l=1.72u
XMS4N bp4 on4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16
XMS4T bp4 cb4 t VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=16

* CODE5
XMI5N cb5 CODE5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMI5P cb5 CODE5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMO5N on5 cb5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMO5P on5 cb5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XC5_1 t bp5 cap_cmim w=1.72u l=1.72u
XC5_2 t bp5 cap_cmim w=1.72u l=1.72u
XC5_3 t bp5 cap_cmim w=1.72u l=1.72u
XC5_4 t bp5 cap_cmim w=1.72u l=1.72u
XC5_5 t bp5 cap_cmim w=1.72u l=1.72u
XC5_6 t bp5 cap_cmim w=1.72u l=1.72u
XC5_7 t bp5 cap_cmim w=1.72u l=1.72u
XC5_8 t bp5 cap_cmim w=1.72u l=1.72u
XC5_9 t bp5 cap_cmim w=1.72u l=1.72u
XC5_10 t bp5 cap_cmim w=1.72u l=1.72u
XC5_11 t bp5 cap_cmim w=1.72u l=1.72u
XC5_12 t bp5 cap_cmim w=1.72u l=1.72u
XC5_13 t bp5 cap_cmim w=1.72u l=1.72u
XC5_14 t bp5 cap_cmim w=1.72u l=1.72u
XC5_15 t bp5 cap_cmim w=1.72u l=1.72u
XC5_16 t bp5 cap_cmim w=1.72u l=1.72u
XC5_17 t bp5 cap_cmim w=1.72u l=1.72u
XC5_18 t bp5 cap_cmim w=1.72u l=1.72u
XC5_19 t bp5 cap_cmim w=1.72u l=1.72u
XC5_20 t bp5 cap_cmim w=1.72u l=1.72u
XC5_21 t bp5 cap_cmim w=1.72u l=1.72u
XC5_22 t bp5 cap_cmim w=1.72u l=1.72u
XC5_23 t bp5 cap_cmim w=1.72u l=1.72u
XC5_24 t bp5 cap_cmim w=1.72u l=1.72u
XC5_25 t bp5 cap_cmim w=1.72u l=1.72u
XC5_26 t bp5 cap_cmim w=1.72u l=1.72u
XC5_27 t bp5 cap_cmim w=1.72u l=1.72u
XC5_28 t bp5 cap_cmim w=1.72u l=1.72u
XC5_29 t bp5 cap_cmim w=1.72u l=1.72u
XC5_30 t bp5 cap_cmim w=1.72u l=1.72u
XC5_31 t bp5 cap_cmim w=1.72u l=1.72u
XC5_32 t bp5 cap_cmim w=1.72u l=1.72u
XMS5N bp5 on5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=32
XMS5T bp5 cb5 t VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u m=32

* RND
* The smallest legal MIM, not half a unit's area, because the switch pair's parasitics are those of a whole
* unit and come off both.
XMIRN cbR RND VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMIRP cbR RND VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMORN onR cbR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMORP onR cbR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XCR t bpR cap_cmim w=1.28u l=1.28u
XMSRN bpR onR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMSRT bpR cbR t VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u

* detector
* din is clamped to the first stage's trip point with t at the replica's. The offset step then sets
* V_det = VDD*XCO/XCC, about a tenth of VDD, which t must rise before din is back at the trip point. XCX puts
* the opposite charge on t, so the step does not move t's start.
XCC din t cap_cmim w=5.59u l=5.59u
XCO din ofs_n cap_cmim w=1.66u l=1.66u
XCX t ofs cap_cmim w=1.45u l=1.45u
* first stage, with a self-biased load of a quarter of its strength
* The load holds the stage's gain near 3, so d1 follows din within a nanosecond instead of slewing from the
* rail. All three inverters share the 2:1 width ratio, so their trip points agree over the corners.
XMD1P d1 din vsp VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMD1N d1 din vsn VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMDLP d1 d1 vsp VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMDLN d1 d1 vsn VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
* d1 rests at its tripped level while the gate is off, so the second stage draws nothing then
XMD1X d1 en_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMDCN din hold d1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMDCP din hold_b d1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
* second stage, off and held low outside the window, when d1 sits at its trip point
XMD2P d2 d1 d2h VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMD2N d2 d1 d2f VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u
XMD2H d2h enable_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ wide, so the stage's trip point stays that of XMD1
XMD2F d2f enable VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XMD2D d2 enable_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMD3N d3 d2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMD3P d3 d2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMD4N det_b d3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
XMD4P det_b d3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u

* trip latch, minimum-size logic
* Once t trips, the latch holds the window shut until WIN falls.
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

* cascode drivers
XMSNN S open_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=1.8u pd=1.8u $ about 50 fF of NMOS cascode gates and wire
XMSNP S open_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.36p ad=0.36p ps=3u pd=3u

.ends delay_line
