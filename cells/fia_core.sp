* Floating inverter amplifier core with its reservoir
.subckt fia_core XP XN OUTP OUTN VCM AZ ORST S VDD VSS

* phase buffers
* AZ drives the refill switches (about 60 fF of gates) and four transmission gates
XMAZ1P azb AZ VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMAZ1N azb AZ VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMAZ2P azi azb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMAZ2N azi azb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMAZ3P azbi azi VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMAZ3N azbi azi VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
* ORST drives the four output reset gates and their dummies (about 0.1 pF on orbi, an estimate)
XMOR1P orb ORST VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMOR1N orb ORST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMOR2P ori orb VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMOR2N ori orb VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMOR3P orbi ori VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMOR3N orbi ori VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u

* coupling capacitors
* 1.6 pF balances the sampled inverter and AZ kT/C noise at 125 C against the clamp's time constant, which
* sets the memory of the previous row at slow; the top plate faces the gate, which keeps the bottom plate's
* substrate parasitic on XP/XN
XCINP gp XP cap_cmim w=32.6u l=32.6u
XCINN gn XN cap_cmim w=32.6u l=32.6u

* inverters
* L = 2.7 um keeps both thresholds near their long-channel minimum and sets about 11 uA at the trip point (typ), the gm that reaches 4.0 V/V within 100 ns at ss, 1.08 V, 125 C.
* Each device is four equal units, drawn in a common-centroid row with the other side's; the PMOS bodies sit
* on VDD like the NMOS bodies on ground, so both see a like body effect as the reservoir droops.
XMP1A dpp gp rt VDD sg13_lv_pmos w=1.5u l=2.7u as=0.68p ad=0.68p ps=3.9u pd=3.9u
XMP1B dpp gp rt VDD sg13_lv_pmos w=1.5u l=2.7u as=0.68p ad=0.68p ps=3.9u pd=3.9u
XMP1C dpp gp rt VDD sg13_lv_pmos w=1.5u l=2.7u as=0.68p ad=0.68p ps=3.9u pd=3.9u
XMP1D dpp gp rt VDD sg13_lv_pmos w=1.5u l=2.7u as=0.68p ad=0.68p ps=3.9u pd=3.9u
XMN1A dnp gp rb VSS sg13_lv_nmos w=0.5u l=2.7u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMN1B dnp gp rb VSS sg13_lv_nmos w=0.5u l=2.7u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMN1C dnp gp rb VSS sg13_lv_nmos w=0.5u l=2.7u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMN1D dnp gp rb VSS sg13_lv_nmos w=0.5u l=2.7u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMP2A dpn gn rt VDD sg13_lv_pmos w=1.5u l=2.7u as=0.68p ad=0.68p ps=3.9u pd=3.9u
XMP2B dpn gn rt VDD sg13_lv_pmos w=1.5u l=2.7u as=0.68p ad=0.68p ps=3.9u pd=3.9u
XMP2C dpn gn rt VDD sg13_lv_pmos w=1.5u l=2.7u as=0.68p ad=0.68p ps=3.9u pd=3.9u
XMP2D dpn gn rt VDD sg13_lv_pmos w=1.5u l=2.7u as=0.68p ad=0.68p ps=3.9u pd=3.9u
XMN2A dnn gn rb VSS sg13_lv_nmos w=0.5u l=2.7u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMN2B dnn gn rb VSS sg13_lv_nmos w=0.5u l=2.7u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMN2C dnn gn rb VSS sg13_lv_nmos w=0.5u l=2.7u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMN2D dnn gn rb VSS sg13_lv_nmos w=0.5u l=2.7u as=0.23p ad=0.23p ps=1.9u pd=1.9u
* The PMOS gate area is three times the NMOS's, so a gate follows rt more than rb and the droop drags the
* whole floating set down, which pushes common-mode charge into the outputs through its parasitics. A MIM of
* about the NMOS gate's difference to rb evens the pull.
XCGBP gp rb cap_cmim w=5.94u l=5.94u
XCGBN gn rb cap_cmim w=5.94u l=5.94u

* window cascodes
* on-resistance about 1 kOhm, under 20 mV drop at the fast corner's current
XMPC1 OUTP sbl dpp VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMNC1 OUTP sl dnp VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMPC2 OUTN sbl dpn VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMNC2 OUTN sl dnn VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
* half-size dummies on the outputs, driven the other way, take back the cascodes' channel charge
XMPC1D OUTP sl OUTP VDD sg13_lv_pmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMNC1D OUTP sbl OUTP VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMPC2D OUTN sl OUTN VDD sg13_lv_pmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMNC2D OUTN sbl OUTN VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u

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

* refill switches
* a few ohms of switch against 13.9 pF refills the droop in nanoseconds; the 100 Ohm rsil spreads the surge on VDD
* Both switches are 20 um wide, so their channel charges at the release are equal and opposite and leave the
* floating reservoir's common mode where it was. The kit's lv PMOS model stops scaling above about 15 um per
* finger, so every wide PMOS here is drawn in fingers of at most 10 um.
XMRP rtr azbi VDD VDD sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XRRP rt rtr VSS rsil w=2u l=28u b=0
XMRN rbr azi VSS VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XRRN rb rbr VSS rsil w=2u l=28u b=0

* window drive and drain precharge
* The cascodes follow S through two slow stages, about 2 ns at typical with the drawn wiring. The drains are
* pulled to VCM from S until two more slow stages later, so the precharge overlaps the cascodes' opening by
* about 2 ns. Left floating since the release, the drains sit at the rails and would dump their charge onto the
* outputs when the cascodes open, and the opening's own kick to the floating reservoir settles through VCM
* instead of through the outputs; integration starts when the precharge lets go. The close has no overlap, so
* the window is shorter by the overlap, a constant the trim absorbs, and the inverters draw no extra current
* before or after it.
XMSD1P sd1 S VDD VDD sg13_lv_pmos w=1u l=1u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMSD1N sd1 S VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMSD2P sd2 sd1 VDD VDD sg13_lv_pmos w=1u l=1u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMSD2N sd2 sd1 VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.23p ad=0.23p ps=1.9u pd=1.9u
* SBL drives the PMOS cascodes and their dummies (about 50 fF), the last stage before SL the NMOS ones
XMSD3P sbl sd2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMSD3N sbl sd2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMSD4P sd4 sd2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMSD4N sd4 sd2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.5u pd=1.5u
XMSD5P sl sd4 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMSD5N sl sd4 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMSD6P sd6 sd2 VDD VDD sg13_lv_pmos w=1u l=1u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMSD6N sd6 sd2 VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMSD7P sd7 sd6 VDD VDD sg13_lv_pmos w=1u l=1u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMSD7N sd7 sd6 VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMSD8P sd8 sd7 VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMSD8N sd8 sd7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.14p ad=0.14p ps=1.5u pd=1.5u
* pre = S and not sd7, so the precharge ends two slow stages after the cascodes open
XMPR1P preb S VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMPR2P preb sd8 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMPR1N preb S prx VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMPR2N prx sd8 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMPR3P pre preb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMPR3N pre preb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.23p ad=0.23p ps=1.9u pd=1.9u
* Each drain is precharged through a copy of its own cascode, so it sits at the same voltage against VCM
* before the window as against the output during it, and the reservoir settles where the window wants it.
XMPDPP dpp preb VCM VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMPNPN dnp pre VCM VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMPDNP dpn preb VCM VDD sg13_lv_pmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMPNNN dnn pre VCM VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u

* output reset
* At slow the NMOS sees 0.43 V of gate drive at VCM and the PMOS carries the reset. With 16 um PMOS the outputs
* of an overexposed row were still 0.82 mV from VCM, which the AZ edge at 595 ns had moved, when ORST ended; at
* 32 um 0.16 mV (memory bench, slow, extracted core). Half-size dummies on the output side.
XMORPN OUTP ori VCM VSS sg13_lv_nmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMORPP OUTP orbi VCM VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMORPDN OUTP orbi OUTP VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMORPDP OUTP ori OUTP VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.76u
XMORNN OUTN ori VCM VSS sg13_lv_nmos w=4u l=0.13u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMORNP OUTN orbi VCM VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XMORNDN OUTN orbi OUTN VSS sg13_lv_nmos w=2u l=0.13u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMORNDP OUTN ori OUTN VDD sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.76u

.ends fia_core
