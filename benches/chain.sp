* chain: whole column with the start-up search, from an empty reservoir
.include $ROOT/cells/readout_column.sp
.include $ROOT/benches/row_timing.inc
.include $ROOT/benches/cal_logic.inc
.csparam vdd = {vdd}
.csparam vddh = {vddh}

* supplies and references
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vddh ibias 1u
RIBIAS vddh ibias 100Meg
VVCM vcm_src 0 0.65
RVCM vcm_src vcm 1k
VTHP thp_src 0 0.75
RTHP thp_src thp 1k
VTHN thn_src 0 0.55
RTHN thn_src thn 1k

* clock, and reset released just after the rising edge at 1600 ns
VCLK clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
RCLK clk_src clk 1k
VRSTN rstn_src 0 pwl(0 0 1602n 0 1603n {vdd})
RRSTN rstn_src rst_n 1k

* rows: 0-1 before release, 2-7 search, 8 pixel A (reset level differs), 9 pixel B lit, 10 pixel B lit and stretched
XPH srst ssig sx az orst win cmpclk vcal sela rsta txa selb rstb txb row_phases_chain

* photodiode models
* A pinned photodiode empties completely at each transfer. The model keeps the light's charge (1 fF per volt
* on node q) and, while TX is high, drains it into the photodiode node with a 0.5 ns time constant, so the
* transfer gate passes exactly that charge. A clamp keeps the small photodiode node above 0.5 V when TX falls.
CPDA pda 0 0.05f
CPDB pdb 0 0.05f
VCLAMP pclamp 0 1.1
DCLAMPA pclamp pda dclamp
DCLAMPB pclamp pdb dclamp
.model dclamp D(is=1e-16 n=1)
CQB qb 0 1f
BDRAINQ qb 0 I = v(qb)*1f/0.5n/(1+exp(-(v(txb)-1.5)/0.05))
BDRAINPD pdb 0 I = v(qb)*1f/0.5n/(1+exp(-(v(txb)-1.5)/0.05))
* 2 fC of light in the exposure before each lit row's transfer
ILIGHT 0 qb pwl(0 0 7400n 0 7401n 100n 7420n 100n 7421n 0 10800n 0 10801n 100n 10820n 100n 10821n 0)

XCOL pdb rstb txb selb srst ssig sx az orst win cmpclk vcal vcm thp thn ibias rst_n
+ cal code0 code1 code2 code3 code4 code5 rnd cmp outp outn colt vdd vddh 0 readout_column
XPIXA pda colt rsta txa sela vddh 0 pixel_4t
XLOGIC clk rst_n cmpclk cmp code0 code1 code2 code3 code4 code5 cal done rnd vdd 0 cal_logic

* ADC sampling capacitors
XCADCP outp 0 cap_cmim w=25.77u l=25.77u
XCADCN outn 0 cap_cmim w=25.77u l=25.77u

.option method=gear reltol=1e-4
.control
set num_threads=1
* The search's XSPICE bridges make ngspice cut the truncation tolerance trtol from 7 to 1 for the whole
* circuit. This keeps the default, which takes about a third less time (design notes, Time step and the
* window's end).
set xtrtol=7
save v(outp) v(outn) v(xcol.col) v(xcol.xfia.gp) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xcol.s) i(VDD) i(VDDH)
tran 1n 14230n uic

let half = vdd/2
set half = $&half
meas tran t_done when v(done)=$half rise=1
meas tran t_c0 when v(code0)=$half cross=last
meas tran t_c1 when v(code1)=$half cross=last
meas tran t_c2 when v(code2)=$half cross=last
meas tran t_c3 when v(code3)=$half cross=last
meas tran t_c4 when v(code4)=$half cross=last
meas tran t_c5 when v(code5)=$half cross=last
let t_last = max(max(max(t_c0, t_c1), max(t_c2, t_c3)), max(t_c4, t_c5))
let cal_cycles = (t_last - 1602e-9) / 100e-9
echo "cal_cycles = $&cal_cycles"

let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / vdd
meas tran code_final find code at=7000n
echo "code = $&code_final"

* calibrated window in the lit row
meas tran t_open when v(xcol.s)=$half rise=1 from=7800n
meas tran t_close when v(xcol.s)=$half fall=1 from=7800n
let ts_ns = (t_close - t_open) * 1e9
echo "ts_ns = $&ts_ns"

* lit row at 800 ns and its stretched copy, both read at 720 ns after the window opening's row start
let vod = v(outp) - v(outn)
meas tran vod_lit find vod at=7920n
meas tran vod_long find vod at=14210n
meas tran vod_dark find vod at=7120n
let settle_error_pct = abs(vod_lit - vod_long) / 0.2 * 100
echo "settle_error_pct = $&settle_error_pct"

* gain from the column's two samples
meas tran col_reset find v(xcol.col) at=7479n
meas tran col_signal find v(xcol.col) at=7779n
meas tran col_reset_a find v(xcol.col) at=6679n
let gain_vv = vod_lit / (col_reset - col_signal)
let swing_mv = (col_reset - col_signal) * 1000
let prev_row_mv = (col_reset_a - col_reset) * 1000
echo "gain_vv = $&gain_vv"
echo "swing_mv = $&swing_mv"
echo "prev_row_mv = $&prev_row_mv"
let dark_mv = vod_dark * 1000
echo "dark_mv = $&dark_mv"

* trip point of the reset side between the two samples of the lit row
meas tran gp_280 find v(xcol.xfia.gp) at=7480n
meas tran gp_595 find v(xcol.xfia.gp) at=7794n
let trip_move_mv = (gp_280 - gp_595) * 1000
echo "trip_move_mv = $&trip_move_mv"

* power over the dark and the lit row
meas tran i_vdd avg i(VDD) from=6400n to=8000n
meas tran i_vddh avg i(VDDH) from=6400n to=8000n
let p_uw = -(i_vdd * vdd + i_vddh * vddh) * 1e6
echo "p_uw = $&p_uw"
.endc
.end
