* memory: a row read after calibration, after an overexposed row and after a dark row, against the same row read after an ordinary row
.include $ROOT/cells/readout_column.sp
.include $ROOT/benches/row_timing.inc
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
VRSTN rstn_src 0 pwl(0 0 1602n 0 1603n {vdd})
RRSTN rstn_src rst_n 1k

* code 32 and no search
* CAL stands in for the search's: high in rows 0 to 2 and from row 9, switched at 750 ns as the search does
VCODE5 code5_src 0 {vdd}
RCODE5 code5_src code5 1k
VCODEL codel_src 0 0
RCODEL codel_src codel 1k
VCAL cal_src 0 pwl(0 {vdd} 2350n {vdd} 2351n 0 7150n 0 7151n {vdd})
RCAL cal_src cal 1k

* rows: 0-2 calibration, 3 first after calibration, 4 reference, 5 pixel A overexposed, 6 after it, 7 dark,
* 8 after it, 9 first calibration row, 10 calibration reference
XPH srst ssig sx az orst win cmpclk vcal sela rsta txa selb rstb txb row_phases_memory

* photodiode models, as in the chain bench
* Pixel B gets 1.5 fC before the transfer of rows 3, 4, 6 and 8 (about 21 mV on the column). Pixel A gets
* 1.5 pC before row 5's transfer, far more than the floating diffusion holds, so the column falls as far as
* a saturated pixel can take it.
CPDA pda 0 0.05f
CPDB pdb 0 0.05f
VCLAMP pclamp 0 1.1
DCLAMPA pclamp pda dclamp
DCLAMPB pclamp pdb dclamp
.model dclamp D(is=1e-16 n=1)
CQA qa 0 1p
BDRAINQA qa 0 I = v(qa)*1p/0.5n/(1+exp(-(v(txa)-1.5)/0.05))
BDRAINPDA pda 0 I = v(qa)*1p/0.5n/(1+exp(-(v(txa)-1.5)/0.05))
ILIGHTA 0 qa pwl(0 0 4200n 0 4201n 100u 4215n 100u 4216n 0)
CQB qb 0 1f
BDRAINQB qb 0 I = v(qb)*1f/0.5n/(1+exp(-(v(txb)-1.5)/0.05))
BDRAINPDB pdb 0 I = v(qb)*1f/0.5n/(1+exp(-(v(txb)-1.5)/0.05))
ILIGHTB 0 qb pwl(0 0 2600n 0 2601n 100n 2615n 100n 2616n 0 3400n 0 3401n 100n 3415n 100n 3416n 0
+ 5000n 0 5001n 100n 5015n 100n 5016n 0 6600n 0 6601n 100n 6615n 100n 6616n 0)

XCOL pdb rstb txb selb srst ssig sx az orst win cmpclk vcal vcm thp thn ibias rst_n
+ cal codel codel codel codel codel code5 codel cmp outp outn colt vdd vddh 0 readout_column
XPIXA pda colt rsta txa sela vddh 0 pixel_4t

* ADC sampling capacitors
XCADCP outp 0 cap_cmim w=25.77u l=25.77u
XCADCN outn 0 cap_cmim w=25.77u l=25.77u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(xcol.col) v(xcol.xfia.gp) v(xcol.xfia.gn) v(xcol.xp) v(xcol.xn)
tran 1n 8730n uic

* Each row's output at 720 ns, and the column (or VCAL) at the end of its two samples. A row's error is its
* output against the reference row's, less the reference gain times any difference of its own swing, so a
* pixel whose own level moved is not counted.
let vod = v(outp) - v(outn)
let vin = v(xcol.xp) - v(xcol.xn)
meas tran vod_cal find vod at=2320n
meas tran vod_out find vod at=3120n
meas tran vod_ref find vod at=3920n
meas tran vod_bright find vod at=5520n
meas tran vod_after_dark find vod at=7120n
meas tran vod_cal_in find vod at=7920n
meas tran vod_cal_ref find vod at=8720n
meas tran rst_ref find v(xcol.col) at=3479n
meas tran sig_ref find v(xcol.col) at=3779n
meas tran rst_out find v(xcol.col) at=2679n
meas tran sig_out find v(xcol.col) at=2979n
meas tran rst_bright find v(xcol.col) at=5079n
meas tran sig_bright find v(xcol.col) at=5379n
meas tran rst_after_dark find v(xcol.col) at=6679n
meas tran sig_after_dark find v(xcol.col) at=6979n
meas tran col_saturated find v(xcol.col) at=4589n

let swing_ref = rst_ref - sig_ref
let gain_ref = vod_ref / swing_ref
let full_v = gain_ref * 0.05
let swing_mv = swing_ref * 1000
echo "swing_mv = $&swing_mv"
echo "gain_ref_vv = $&gain_ref"
let col_saturated_v = col_saturated
echo "col_saturated_v = $&col_saturated_v"

let out_pct = 100 * abs(vod_out - vod_ref - gain_ref * (rst_out - sig_out - swing_ref)) / full_v
let bright_pct = 100 * abs(vod_bright - vod_ref - gain_ref * (rst_bright - sig_bright - swing_ref)) / full_v
let dark_pct = 100 * abs(vod_after_dark - vod_ref - gain_ref * (rst_after_dark - sig_after_dark - swing_ref)) / full_v
let cal_in_pct = 100 * abs(vod_cal_in - vod_cal_ref) / full_v
echo "memory_out_of_cal_pct = $&out_pct"
echo "memory_after_bright_pct = $&bright_pct"
echo "memory_after_dark_pct = $&dark_pct"
echo "memory_into_cal_pct = $&cal_in_pct"
let memory_pct = max(max(out_pct, bright_pct), max(dark_pct, cal_in_pct))
echo "memory_pct = $&memory_pct"

* residues on the clamped gates at the end of each sample, against the reference row
meas tran gp_ref find v(xcol.xfia.gp) at=3479n
meas tran gn_ref find v(xcol.xfia.gn) at=3779n
meas tran gp_bright find v(xcol.xfia.gp) at=5079n
meas tran gn_bright find v(xcol.xfia.gn) at=5379n
meas tran gp_out find v(xcol.xfia.gp) at=2679n
meas tran gn_out find v(xcol.xfia.gn) at=2979n
meas tran gp_cal_in find v(xcol.xfia.gp) at=7479n
meas tran gn_cal_in find v(xcol.xfia.gn) at=7779n
meas tran gp_cal_ref find v(xcol.xfia.gp) at=8279n
meas tran gn_cal_ref find v(xcol.xfia.gn) at=8579n
let reset_residue_bright_mv = 1000 * (gp_bright - gp_ref)
let signal_residue_bright_mv = 1000 * (gn_bright - gn_ref)
let reset_residue_out_mv = 1000 * (gp_out - gp_ref)
let signal_residue_out_mv = 1000 * (gn_out - gn_ref)
let reset_residue_in_mv = 1000 * (gp_cal_in - gp_cal_ref)
let signal_residue_in_mv = 1000 * (gn_cal_in - gn_cal_ref)
echo "reset_residue_bright_mv = $&reset_residue_bright_mv"
echo "signal_residue_bright_mv = $&signal_residue_bright_mv"
echo "reset_residue_out_of_cal_mv = $&reset_residue_out_mv"
echo "signal_residue_out_of_cal_mv = $&signal_residue_out_mv"
echo "reset_residue_into_cal_mv = $&reset_residue_in_mv"
echo "signal_residue_into_cal_mv = $&signal_residue_in_mv"

* outputs against VCM just before ORST opens, after the overexposed row left them at the rails
meas tran outp_saturated find v(outp) at=4720n
meas tran outn_saturated find v(outn) at=4720n
echo "outp_saturated_v = $&outp_saturated"
echo "outn_saturated_v = $&outn_saturated"
let errp = v(outp) - v(vcm)
let errn = v(outn) - v(vcm)
meas tran orst_p find errp at=5404.5n
meas tran orst_n find errn at=5404.5n
let orst_residue_mv = 1000 * max(abs(orst_p), abs(orst_n))
echo "orst_residue_mv = $&orst_residue_mv"
meas tran orst_p_ref find errp at=3804.5n
meas tran orst_n_ref find errn at=3804.5n
let orst_residue_ref_mv = 1000 * max(abs(orst_p_ref), abs(orst_n_ref))
echo "orst_residue_ref_mv = $&orst_residue_ref_mv"
.endc
.end
