* comparator: offset, common-mode shift, load and decision time of the calibration comparator alone
.csparam vdd = {vdd}
VDD vdd 0 {vdd}
VCAL cal_src 0 {vdd}
RCAL cal_src cal 1k
* the second clock and the second set phase serve only the decision time run; they follow the first by a row,
* as in calibration, so the threshold hold has refilled
VCLK clk_src 0 pwl(0 0 20n 0 21n {vdd} 50n {vdd} 51n 0 800n 0 801n {vdd})
RCLK clk_src cmpclk 1k
VTHP thp_src 0 0.75
RTHP thp_src thp 1k
VTHN thn_src 0 0.55
RTHN thn_src thn 1k

* outputs set through 1 kOhm switches that open at 6 ns (and 796 ns), then floating on the ADC capacitors
* Transmission gates at mid-rail were too weak at slow to bring back the outputs that the first decision had
* pulled down, which made the second decision wrong.
VSET set_src 0 pwl(0 {vdd} 5n {vdd} 6n 0 760n 0 761n {vdd} 795n {vdd} 796n 0)
RSET set_src set 1k
.model swset sw vt={vdd/2} vh=0.05 ron=1k roff=1e12
* VPRE puts the opposite decision into the latch before the second clock
VPD opd 0 0.75
VND ond 0 0.55
VPRE pre 0 0
BOP op 0 V = v(opd) + (time < 760e-9 ? v(pre) : 0)
BON on 0 V = v(ond) - (time < 760e-9 ? v(pre) : 0)
SGP op outp set 0 swset
SGN on outn set 0 swset
XCADCP outp 0 cap_cmim w=25.77u l=25.77u
XCADCN outn 0 cap_cmim w=25.77u l=25.77u
XCMP outp outn thp thn cmpclk cal cmp vdd 0 comparator

* idle copy for the small-signal load, outputs on the AC sources
VLCAL lcal 0 {vdd}
VLP lp 0 0.65 ac 1
VLN ln 0 0.65 ac 0
VLTP ltp 0 0.75
VLTN ltn 0 0.55
XLOAD lp ln ltp ltn 0 lcal lcmp vdd 0 comparator
.option method=gear reltol=1e-4

.control
set num_threads=1
let half = vdd / 2

* load on each output over the output range, CAL high and low
let load_ff = 0
let c = 0
let lv = vector(3)
let lv[0] = 0.55
let lv[1] = 0.65
let lv[2] = 0.75
let calv = vector(2)
let calv[0] = vdd
let calv[1] = 0
let m = 0
while m < 2
  let vc = calv[m]
  alter VLCAL dc = vc
  let j = 0
  while j < 3
    let vl = lv[j]
    alter VLP dc = vl
    alter VLN dc = 0.65
    alter VLP ac = 1
    alter VLN ac = 0
    ac lin 1 1meg 1meg
    let c = -imag(i(VLP)) / (2 * pi * 1e6) * 1e15
    if c > load_ff
      let load_ff = c
    end
    destroy all
    alter VLP dc = 0.65
    alter VLN dc = vl
    alter VLP ac = 0
    alter VLN ac = 1
    ac lin 1 1meg 1meg
    let c = -imag(i(VLN)) / (2 * pi * 1e6) * 1e15
    if c > load_ff
      let load_ff = c
    end
    destroy all
    let j = j + 1
  end
  let m = m + 1
end

* trip point of OUTP - OUTN by bisection at VCM and at VCM -5 and +5 mV, CMP read 24 ns after the clock
save v(outp) v(outn) v(thp) v(thn) v(cmp)
let cms = vector(3)
let cms[0] = 0.645
let cms[1] = 0.65
let cms[2] = 0.655
let trips = vector(3)
let unbracketed = 0
let j = 0
while j < 3
  let lo = 0.196
  let hi = 0.204
  let seen_hi = 5
  let seen_lo = -5
  let got_hi = 0
  let got_lo = 0
  let k = 0
  while k < 9
    let mid = (lo + hi) / 2
    let vp = cms[j] + mid / 2
    let vn = cms[j] - mid / 2
    alter VPD dc = vp
    alter VND dc = vn
    tran 20p 45n
    meas tran cmp_end find v(cmp) at=44n
    meas tran vin_p find v(outp) at=19.5n
    meas tran vin_n find v(outn) at=19.5n
    meas tran vth_p find v(thp) at=19.5n
    meas tran vth_n find v(thn) at=19.5n
    let seen = 1000 * ((vin_p - vin_n) - (vth_p - vth_n))
    if cmp_end > half
      let hi = mid
      let seen_hi = seen
      let got_hi = 1
    else
      let lo = mid
      let seen_lo = seen
      let got_lo = 1
    end
    destroy all
    let k = k + 1
  end
  if got_hi = 0 or got_lo = 0
    let unbracketed = 1
  end
  let trips[j] = (seen_hi + seen_lo) / 2
  let j = j + 1
end
let offset_mv = trips[1]
let cm_shift_mv_per_mv = abs(trips[2] - trips[0]) / 10
let trip_cm_low_mv = trips[0]
let trip_cm_high_mv = trips[2]

* decision time at +1 and -1 mV around the threshold, CMP toggling: CMP within 10% of its final level,
* from the second clock edge. A wrong decision leaves the figure unprinted.
let t_decision_ns = 0
let wrong = 0
let ods = vector(2)
let ods[0] = 0.201
let ods[1] = 0.199
let pres = vector(2)
let pres[0] = -0.01
let pres[1] = 0.01
let lo_level = 0.1 * vdd
let hi_level = 0.9 * vdd
let j = 0
while j < 2
  let vp = 0.65 + ods[j] / 2
  let vn = 0.65 - ods[j] / 2
  let vpre = pres[j]
  alter VPD dc = vp
  alter VND dc = vn
  alter VPRE dc = vpre
  tran 50p 860n
  meas tran cmp_first find v(cmp) at=795n
  meas tran cmp_end find v(cmp) at=859n
  let t = 0
  let decided = 0
  if j = 0 and cmp_end > half and cmp_first < half
    meas tran t_set when v(cmp)=$&hi_level rise=last
    let t = t_set * 1e9 - 800
    let decided = 1
  end
  if j = 1 and cmp_end < half and cmp_first > half
    meas tran t_set when v(cmp)=$&lo_level fall=last
    let t = t_set * 1e9 - 800
    let decided = 1
  end
  if decided = 0
    let wrong = 1
  end
  if t > t_decision_ns
    let t_decision_ns = t
  end
  destroy all
  let j = j + 1
end

* a trip point that the bisection never bracketed, or a wrong decision, prints no figure, so its row fails
if unbracketed = 0
  echo "offset_mv = $&offset_mv"
  echo "trip_cm_low_mv = $&trip_cm_low_mv"
  echo "trip_cm_high_mv = $&trip_cm_high_mv"
  echo "cm_shift_mv_per_mv = $&cm_shift_mv_per_mv"
else
  echo "trip point not bracketed between 196 and 204 mV"
end
echo "load_ff = $&load_ff"
if wrong = 0
  echo "t_decision_ns = $&t_decision_ns"
else
  echo "wrong decision 1 mV from the threshold"
end
.endc
.end
