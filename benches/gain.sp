* gain: calibration on VCAL, then 10 mV and 40 mV steps on the column
.include $ROOT/benches/gain_core.inc

* Row 8 is an ordinary dark row after calibration, so both read rows follow ordinary rows. Row 9 steps 10 mV,
* row 10 steps 40 mV, each at the transfer (295 ns) and back after the row's samples.
VCOLS col_src 0 pwl(0 1.6 7495n 1.6 7496n 1.59 7995n 1.59 7996n 1.6 8295n 1.6 8296n 1.56 8795n 1.56 8796n 1.6)

.control
set num_threads=1
* The search's XSPICE bridges make ngspice cut the truncation tolerance trtol from 7 to 1 for the whole
* circuit. This keeps the default, which takes about a third less time (design notes, Time step and the
* window's end).
set xtrtol=7
save v(outp) v(outn) v(done) v(s) v(xfia.gp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1n 8730n uic

let half = vdd/2
set half = $&half
meas tran t_done when v(done)=$half rise=1
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / vdd
meas tran code_final find code at=7000n
echo "code = $&code_final"

let vod = v(outp) - v(outn)
meas tran vod_10 find vod at=7920n
meas tran vod_40 find vod at=8720n
let gain_vv = (vod_40 - vod_10) / 0.03
echo "gain_vv = $&gain_vv"

* output common mode at the decision, against VCM
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_720 find vocm at=8720n
let vcm_error_mv = (vocm_720 - 0.65) * 1000
echo "vcm_error_mv = $&vcm_error_mv"

* trip point of the reset side between the two samples
meas tran gp_280 find v(xfia.gp) at=8280n
meas tran gp_595 find v(xfia.gp) at=8594n
let trip_move_mv = (gp_280 - gp_595) * 1000
echo "trip_move_mv = $&trip_move_mv"

* calibrated window
meas tran t_open when v(s)=$half rise=1 from=8600n
meas tran t_close when v(s)=$half fall=1 from=8600n
let ts_ns = (t_close - t_open) * 1e9
echo "ts_ns = $&ts_ns"
.endc
.end
