* model block: one mismatch sample of the core's per-side alpha and gm, the load, a delay unit and the comparator's pairs
* At ss and -40 C the operating point needs a 1 TOhm shunt on every node. With 10 TOhm, as in the noise bench,
* ngspice fell back to a transient operating point that left a core switched off in two of twelve samples.
.option rshunt=1e12

VDD vdd 0 {vdd}
VON on 0 {vdd}
VOFF off 0 0
VVCM vcm 0 0.65
VPLATE plate 0 1.6

* core clamped, for each side's trip point
XFIA1 plate plate out1p out1n vcm on off off vdd 0 fia_core
VOUT1P out1p vcm 0
VOUT1N out1n vcm 0

* core in its window state, each gate held at its own trip point by a noiseless inductor
VGATEP vgatep 0 0.5
VGATEN vgaten 0 0.5
XFIA2 xp2 xn2 out2p out2n vcm off off on vdd 0 fia_core
LRT2 xfia2.rt vdd 1Meg
LRB2 xfia2.rb 0 1Meg
LGP2 xfia2.gp vgatep 1Meg
LGN2 xfia2.gn vgaten 1Meg
VDRVP xp2 plate dc 0 ac 0
VDRVN xn2 plate dc 0 ac 0
VOUTP out2p vcm 0
VOUTN out2n vcm 0

* ADC capacitors on an idle core, as the noise bench's load
XFIA3 plate plate out3p out3n vcm off off off vdd 0 fia_core
XCL3P out3p 0 cap_cmim w=25.77u l=25.77u
XCL3N out3n 0 cap_cmim w=25.77u l=25.77u
ROUT3P out3p vcm 1G
ROUT3N out3n vcm 1G
ICLP 0 out3p dc 0 ac 0
ICLN 0 out3n dc 0 ac 0

* one unit of the delay line's binary capacitors
XCU cu 0 cap_cmim w=1.72u l=1.72u
RCU cu 0 1G
ICU 0 cu dc 0 ac 0
