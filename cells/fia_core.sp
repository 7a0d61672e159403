* Floating inverter amplifier core with its reservoir
.subckt fia_core XP XN OUTP OUTN VCM AZ ORST S SB VDD VSS

* phase buffers
* AZ drives the refill switches (about 60 fF of gates) and four transmission gates
XMAZ1P azb AZ VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMAZ1N azb AZ VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMAZ2P azi azb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMAZ2N azi azb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMAZ3P azbi azi VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMAZ3N azbi azi VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
* ORST drives the four output reset gates and their dummies (about 50 fF)
XMOR1P orb ORST VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMOR1N orb ORST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMOR2P ori orb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMOR2N ori orb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMOR3P orbi ori VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMOR3N orbi ori VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u

* coupling capacitors
* 1.5 pF for the AZ kT/C term; the top plate faces the gate, which keeps the bottom plate's substrate parasitic on XP/XN
XCINP gp XP cap_cmim w=31.57u l=31.57u
XCINN gn XN cap_cmim w=31.57u l=31.57u
* bottom plate to substrate, wire estimate (about 2% of the plate)
CwXP XP VSS 30f
CwXN XN VSS 30f

* inverters
* L = 3 um puts both thresholds near their long-channel minimum; W sets about 10 uA at the trip point (typ)
XMP1 dpp gp rt rt sg13_lv_pmos w=6u l=3u as=2.7p ad=2.7p ps=12.9u pd=12.9u
XMN1 dnp gp rb VSS sg13_lv_nmos w=2u l=3u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMP2 dpn gn rt rt sg13_lv_pmos w=6u l=3u as=2.7p ad=2.7p ps=12.9u pd=12.9u
XMN2 dnn gn rb VSS sg13_lv_nmos w=2u l=3u as=0.9p ad=0.9p ps=4.9u pd=4.9u

* window cascodes
* on-resistance about 1 kOhm, under 20 mV drop at the fast corner's current
XMPC1 OUTP SB dpp rt sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMNC1 OUTP S dnp VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMPC2 OUTN SB dpn rt sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMNC2 OUTN S dnn VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u

* auto-zero switches
* transmission gates that pass the trip point at every corner (about 5 kOhm at slow), each with half-size dummies
* on the gate side that take back the channel charge
XMAZP1N gp azi dpp VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMAZP1P gp azbi dpp VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMAZP2N gp azi dnp VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMAZP2P gp azbi dnp VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMAZPDN gp azbi gp VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMAZPDP gp azi gp VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMAZN1N gn azi dpn VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMAZN1P gn azbi dpn VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMAZN2N gn azi dnn VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMAZN2P gn azbi dnn VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMAZNDN gn azbi gn VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMAZNDP gn azi gn VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u

* reservoir
* 13.9 pF keeps the window's droop under 10% of VDD at the fast corner's current
XCRES1 rt rb cap_cmim w=48u l=48u
XCRES2 rt rb cap_cmim w=48u l=48u
XCRES3 rt rb cap_cmim w=48u l=48u
XCRES4 rt rb cap_cmim w=48u l=48u
CwRT rt VSS 60f
CwRB rb VSS 60f

* refill switches
* a few ohms of switch against 13.9 pF refills the droop in nanoseconds; the 100 Ohm rsil spreads the surge on VDD
XMRP rtr azbi VDD VDD sg13_lv_pmos w=20u l=0.13u as=9p ad=9p ps=40.9u pd=40.9u
XRRP rt rtr VSS rsil w=2u l=28u b=0
XMRN rbr azi VSS VSS sg13_lv_nmos w=10u l=0.13u as=4.5p ad=4.5p ps=20.9u pd=20.9u
XRRN rb rbr VSS rsil w=2u l=28u b=0

* output reset
* about 1.5 kOhm at slow, so 1 pF settles to VCM within the 30 ns ORST pulse; half-size dummies on the output side
XMORPN OUTP ori VCM VSS sg13_lv_nmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMORPP OUTP orbi VCM VDD sg13_lv_pmos w=16u l=0.13u as=7.2p ad=7.2p ps=32.9u pd=32.9u
XMORPDN OUTP orbi OUTP VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMORPDP OUTP ori OUTP VDD sg13_lv_pmos w=8u l=0.13u as=3.6p ad=3.6p ps=16.9u pd=16.9u
XMORNN OUTN ori VCM VSS sg13_lv_nmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMORNP OUTN orbi VCM VDD sg13_lv_pmos w=16u l=0.13u as=7.2p ad=7.2p ps=32.9u pd=32.9u
XMORNDN OUTN orbi OUTN VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMORNDP OUTN ori OUTN VDD sg13_lv_pmos w=8u l=0.13u as=3.6p ad=3.6p ps=16.9u pd=16.9u

* wire estimates on the long internal nets
CwGP gp VSS 5f
CwGN gn VSS 5f
CwOP OUTP VSS 20f
CwON OUTN VSS 20f
.ends fia_core
