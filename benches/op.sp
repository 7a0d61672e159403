* op: the core's operating point, its output reset switch at VCM, and the gain at a fixed code
.include $ROOT/benches/row_timing.inc
.csparam vdd = {vdd}
* The operating point of the clocked circuit below needs a tiny shunt on every node to converge at slow.
.option rshunt=1e13

* core in auto-zero with the output reset on, for the DC figures
VDDO vddo 0 {vdd}
VONO ono 0 {vdd}
VOFFO offo 0 0
VCMO vcmo 0 0.65
VPLO plo 0 1.6
XFIAO plo plo outpo outno vcmo ono ono offo vddo 0 fia_core
IPROBE 0 outpo dc 1u

* the gain bench's circuit with the code held at 32 and no search
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vddh ibias 1u
RIBIAS vddh ibias 100Meg
VVCM vcm_src 0 0.65
RVCM vcm_src vcm 1k
VRSTN rstn_src 0 pwl(0 0 1602n 0 1603n {vdd})
RRSTN rstn_src rst_n 1k
VCODE5 code5_src 0 {vdd}
RCODE5 code5_src code5 1k
VCODEL codel_src 0 0
RCODEL codel_src codel 1k
VCAL0 cal_src 0 0
RCAL cal_src cal 1k
VCOLS col_src 0 pwl(0 1.6 1895n 1.6 1896n 1.55 2395n 1.55 2396n 1.6)
RCOL col_src col 6k
CCOL col 0 2p
XPH srst ssig sx az orst win cmpclk vcal selb rstb txb row_phases
XBIAS ibias rst_n vbn vbnc vdd vddh 0 bias
XCDS col vcal cal xp xn srst ssig sx vdd vddh 0 cds_input
XFIA xp xn outp outn vcm az orst s vdd 0 fia_core
XDEL win ssig cmpclk codel codel codel codel codel code5 codel s vdd 0 delay_line
XCADCP outp 0 cap_cmim w=25.77u l=25.77u
XCADCN outn 0 cap_cmim w=25.77u l=25.77u
* the comparator idles (CAL low) but loads the outputs
VTHP thp_src 0 0.75
RTHP thp_src thp 1k
VTHN thn_src 0 0.55
RTHN thn_src thn 1k
XCMP outp outn thp thn cmpclk cal cmp vdd 0 comparator

.control
set num_threads=1
op
let trip_v = v(xfiao.gp)
let i_inverter_ua = -i(VDDO) / 2 * 1e6
let r_orst_kohm = (v(outpo) - 0.65) / 1e-6 / 1e3
echo "trip_v = $&trip_v"
echo "i_inverter_ua = $&i_inverter_ua"
echo "r_orst_kohm = $&r_orst_kohm"

save v(outp) v(outn) v(s) v(xfia.rt) v(xfia.rb)
tran 0.5n 2330n uic
let half = vdd/2
set half = $&half
let vod = v(outp) - v(outn)
meas tran vod_50 find vod at=2320n
let gain_code32_vv = vod_50 / 0.05
echo "gain_code32_vv = $&gain_code32_vv"
meas tran t_open when v(s)=$half rise=1 from=2200n
meas tran t_close when v(s)=$half fall=1 from=2200n
let ts_code32_ns = (t_close - t_open) * 1e9
echo "ts_code32_ns = $&ts_code32_ns"

* headroom at the end of a full-scale window: the rising output against the top rail, the falling one against
* the bottom rail
meas tran rt_end find v(xfia.rt) when v(s)=$half fall=1 from=2200n
meas tran rb_end find v(xfia.rb) when v(s)=$half fall=1 from=2200n
meas tran outp_end find v(outp) when v(s)=$half fall=1 from=2200n
meas tran outn_end find v(outn) when v(s)=$half fall=1 from=2200n
let top_margin_v = rt_end - max(outp_end, outn_end)
let bottom_margin_v = min(outp_end, outn_end) - rb_end
echo "top_margin_v = $&top_margin_v"
echo "bottom_margin_v = $&bottom_margin_v"
.endc
.end
