* noise: .noise of the column with its bias and the clamped input, of the core in its window state, and the capacitances for the kT/C terms
.csparam vdd = {vdd}
* The operating point with three floating cores fails at the slow process at 27 C without a tiny shunt on every
* node; 10 TOhm adds less than a femtoampere of current noise.
.option rshunt=1e13

VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VHIGH high 0 {vddh}
VON on 0 {vdd}
VOFF off 0 0
VVCM vcm 0 0.65

* column during the reset sample
* Pixel selected, reset and transfer off, sampler on, core clamped, the photodiode held by its pinning voltage.
* The floating diffusion is held at its reset level by a noiseless 1 GH inductor (resonance near 20 Hz, under the sweep);
* a second pixel with its reset on gives that level.
IBIAS vddh ibias 1u
RIBIAS vddh ibias 100Meg
VPD pd 0 1.5
XPIX pd colt off off high vddh 0 pixel_4t
XPIXR pd colr high off off vddh 0 pixel_4t
VFD fdhold 0 2.6
LFD xpix.fd fdhold 1G
R1 colt c1 200
C1 colt 0 200f
R2 c1 c2 200
C2 c1 0 400f
R3 c2 c3 200
C3 c2 0 400f
R4 c3 c4 200
C4 c3 0 400f
R5 c4 col 200
C5 c4 0 400f
C6 col 0 200f
XLOAD col vbn vbnc 0 col_load
XBIAS ibias on vbn vbnc vdd vddh 0 bias
VCAL vcal 0 dc 1.3 ac 1
XCDS col vcal off xp xn high off off vdd vddh 0 cds_input
XFIA1 xp xn out1p out1n vcm on off off vdd 0 fia_core
XCL1P out1p 0 cap_cmim w=25.77u l=25.77u
XCL1N out1n 0 cap_cmim w=25.77u l=25.77u

* core in its window state
* Inductors hold the floating reservoir and gates at their operating point and are open at the signal's
* frequencies (1 MH resonates with the reservoir below 100 Hz, under the sweep). They are noiseless, so only the
* core's devices add to the output current noise.
VGATE vgate 0 dc 0.5 ac 1
VPLATE plate 0 1.6
XFIA2 xp2 xn2 out2p out2n vcm off off on vdd 0 fia_core
LRT2 xfia2.rt vdd 1Meg
LRB2 xfia2.rb 0 1Meg
LGP2 xfia2.gp vgate 1Meg
LGN2 xfia2.gn vgate 1Meg
VDRVP xp2 plate dc 0 ac 0
VDRVN xn2 plate dc 0 ac 0 180
VOUTP out2p vcmp dc 0
VOUTN out2n vcmn dc 0
VCMP vcmp 0 0.65
VCMN vcmn 0 0.65
HOUTP iouth 0 VOUTP 1
HOUTN iout iouth VOUTN -1

* the same core with its plates floating, for the gate node's capacitance
XFIA4 xp4 xn4 out4p out4n vcm off off on vdd 0 fia_core
LRT4 xfia4.rt vdd 1Meg
LRB4 xfia4.rb 0 1Meg
LGP4 xfia4.gp vgate 1Meg
LGN4 xfia4.gn vgate 1Meg
LXP4 xp4 plate 1Meg
LXN4 xn4 plate 1Meg
VOUT4P out4p vcm dc 0
VOUT4N out4n vcm dc 0
IGATE 0 xfia4.gn dc 0 ac 0
CHOLD xn4 0 1e-18

* output node for C_L: core idle, ADC capacitor and comparator gates
XFIA3 xp3 xn3 out3p out3n vcm off off off vdd 0 fia_core
VXP3 xp3 0 1.6
VXN3 xn3 0 1.6
XCL3P out3p 0 cap_cmim w=25.77u l=25.77u
XCL3N out3n 0 cap_cmim w=25.77u l=25.77u
VTHP thp 0 0.75
VTHN thn 0 0.55
XCMP out3p out3n thp thn off off cmp3 vdd 0 comparator
ROUT3 out3p vcm 1G
ICL 0 out3p dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
op
let trip = v(xfia1.gp)
let fd = v(xpixr.fd)
echo "trip_v = $&trip"
echo "fd_reset_v = $&fd"
alter VGATE dc = $&trip
alter VFD dc = $&fd

* column, follower, sink, bias and clamped inverter noise across the reset-side coupling capacitor, by device
noise v(xp, xfia1.gp) VCAL dec 20 1k 10G 1
setplot noise1
write noise_column.raw all
setplot const

* core differential output current noise in the window, A/rtHz on iout, by device
noise v(iout) VGATE dec 20 1k 10G 1
setplot noise3
write noise_core.raw all
setplot const

* output load and gate capacitances at 1 MHz
ac lin 1 1meg 1meg
let cl = 1 / (2 * pi * 1e6 * abs(v(out3p)))
echo "cl_f = $&cl"
alter ICL ac = 0
alter IGATE ac = 1
ac lin 1 1meg 1meg
let cnode = 1 / (2 * pi * 1e6 * abs(v(xfia4.gn)))
echo "cnode_f = $&cnode"
alter CHOLD c = 1e-6
ac lin 1 1meg 1meg
let ctot = 1 / (2 * pi * 1e6 * abs(v(xfia4.gn)))
echo "ctot_f = $&ctot"

* plates to output current, alpha times gm, driven as the shorted plates move (opposite halves)
alter IGATE ac = 0
alter VDRVP ac = 1
alter VDRVN ac = 1
ac lin 1 1meg 1meg
let agm = abs(i(VOUTP))
let alpha = abs(v(xfia2.gp))
echo "alpha = $&alpha"
echo "alpha_gm_s = $&agm"
.endc
.end
