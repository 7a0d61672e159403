* model block: the delay line's window against its code
.include $ROOT/benches/row_timing.inc
.include $ROOT/cells/delay_line.sp

VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
XPH srst ssig sx az orst win cmpclk vcal selb rstb txb row_phases
XDEL win ssig cmpclk code0 code1 code2 code3 code4 code5 rnd s vdd 0 delay_line
* the core's S input, two gates and their wiring
CSLOAD s 0 30f
.option method=gear reltol=1e-4
