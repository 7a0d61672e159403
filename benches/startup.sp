* startup: core, bias and delay line from supplies up, no search, longest code
.include $ROOT/benches/row_timing.inc
.csparam vdd = {vdd}

* supplies ramp up in 200 ns from zero
VDD vdd 0 pwl(0 0 200n {vdd})
VDDH vddh 0 pwl(0 0 200n {vddh})
IBIAS vddh ibias 1u
RIBIAS vddh ibias 100Meg
VVCM vcm_src 0 0.65
RVCM vcm_src vcm 1k
VRSTN rstn_src 0 pwl(0 0 1602n 0 1603n {vdd})
RRSTN rstn_src rst_n 1k

* the column as the pixel leaves it: a follower's output impedance and the 2 pF line
VCOL col_src 0 1.6
RCOL col_src col 6k
CCOL col 0 2p
VCAL0 cal_src 0 0
RCAL cal_src cal 1k

* code 63 with RND, the longest window
VCODE code_src 0 {vdd}
RCODE code_src code 1k

XPH srst ssig sx az orst win cmpclk vcal selb rstb txb row_phases
XBIAS ibias rst_n vbn vbnc vdd vddh 0 bias
XCDS col vcal cal xp xn srst ssig sx vdd vddh 0 cds_input
XFIA xp xn outp outn vcm az orst s vdd 0 fia_core
XDEL win ssig cmpclk code code code code code code code s vdd 0 delay_line
XCADCP outp 0 cap_cmim w=25.77u l=25.77u
XCADCN outn 0 cap_cmim w=25.77u l=25.77u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xfia.rt) v(xfia.rb) v(xfia.gp) v(xfia.gn) v(s)
tran 1n 4000n uic

* The first decision after release rests on the reset sample of the release row (280 ns), taken with the gates
* clamped and the reservoir on its rails; it is compared with the same instant two rows later.
let vres = v(xfia.rt) - v(xfia.rb)
meas tran vres_release find vres at=1880n
meas tran vres_steady find vres at=3480n
meas tran gp_release find v(xfia.gp) at=1880n
meas tran gp_steady find v(xfia.gp) at=3480n
meas tran gn_release find v(xfia.gn) at=1880n
meas tran gn_steady find v(xfia.gn) at=3480n
let vres_error_mv = 1000 * max(abs(vres_release - vres_steady), max(abs(gp_release - gp_steady), abs(gn_release - gn_steady)))
echo "vres_error_mv = $&vres_error_mv"

* the longest window must still close by 715 ns
let half = vdd/2
set half = $&half
meas tran t_close when v(s)=$half fall=1 from=3840n
let window_end_ns = t_close * 1e9 - 3200
echo "window_end_ns = $&window_end_ns"
.endc
.end
