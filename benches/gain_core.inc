* Gain and linearity bench circuit: the column as a source, bias, sampler, core, delay line, comparator and the search
.include $ROOT/benches/row_timing.inc
.include $ROOT/benches/cal_logic.inc

* The other blocks' schematics, for the analog configuration, where the drawn core is the only listed cell
.include $ROOT/cells/bias.sp
.include $ROOT/cells/cds_input.sp
.include $ROOT/cells/delay_line.sp
.include $ROOT/cells/comparator.sp
.csparam vdd = {vdd}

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
VCLK clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
RCLK clk_src clk 1k
VRSTN rstn_src 0 pwl(0 0 1602n 0 1603n {vdd})
RRSTN rstn_src rst_n 1k

* the column: a follower's output impedance and the 2 pF line; the bench's COL source steps at the transfer
RCOL col_src col 6k
CCOL col 0 2p

XPH srst ssig sx az orst win cmpclk vcal selb rstb txb row_phases
XBIAS ibias rst_n vbn vbnc vdd vddh 0 bias
XCDS col vcal cal xp xn srst ssig sx vdd vddh 0 cds_input
XFIA xp xn outp outn vcm az orst s vdd 0 fia_core
XDEL win ssig cmpclk code0 code1 code2 code3 code4 code5 rnd s vdd 0 delay_line
XCMP outp outn thp thn cmpclk cal cmp vdd 0 comparator
XLOGIC clk rst_n cmpclk cmp code0 code1 code2 code3 code4 code5 cal done rnd vdd 0 cal_logic

* ADC sampling capacitors
XCADCP outp 0 cap_cmim w=25.77u l=25.77u
XCADCN outn 0 cap_cmim w=25.77u l=25.77u
.option method=gear reltol=1e-4
