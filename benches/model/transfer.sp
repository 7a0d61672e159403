* model block: the core's transfer against window length and input, windows from a source
.include $ROOT/benches/row_timing.inc
.include $ROOT/cells/cds_input.sp
.include $ROOT/cells/comparator.sp

VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VVCM vcm_src 0 0.65
RVCM vcm_src vcm 1k
VTHP thp_src 0 0.75
RTHP thp_src thp 1k
VTHN thn_src 0 0.55
RTHN thn_src thn 1k
VCAL cal_src 0 0
RCAL cal_src cal 1k

* the column as in the gain bench: a follower's output impedance and the 2 pF line
RCOL col_src col 6k
CCOL col 0 2p

XPH srst ssig sx az orst win cmpclk vcal selb rstb txb row_phases
XCDS col vcal cal xp xn srst ssig sx vdd vddh 0 cds_input
XFIA xp xn outp outn vcm az orst s vdd 0 fia_core
XCMP outp outn thp thn cmpclk cal cmp vdd 0 comparator
XCADCP outp 0 cap_cmim w=25.77u l=25.77u
XCADCN outn 0 cap_cmim w=25.77u l=25.77u
.option method=gear reltol=1e-4
