* lin: nine column steps from 0 to 50 mV after calibration

.include $ROOT/benches/gain_core.inc

* Row 8 is an ordinary dark row after calibration; rows 9 to 17 step the column by 0, 6.25, ... 50 mV at the
* transfer, back after the row's samples
VCOLS col_src 0 pwl(
+ 0 1.6 7495n 1.6 7496n 1.60000 7995n 1.60000 7996n 1.6 8295n 1.6 8296n 1.59375 8795n 1.59375
+ 8796n 1.6 9095n 1.6 9096n 1.58750 9595n 1.58750 9596n 1.6 9895n 1.6 9896n 1.58125 10395n 1.58125
+ 10396n 1.6 10695n 1.6 10696n 1.57500 11195n 1.57500 11196n 1.6 11495n 1.6 11496n 1.56875 11995n 1.56875
+ 11996n 1.6 12295n 1.6 12296n 1.56250 12795n 1.56250 12796n 1.6 13095n 1.6 13096n 1.55625 13595n 1.55625
+ 13596n 1.6 13895n 1.6 13896n 1.55000 14395n 1.55000 14396n 1.6
+ )

.control
set num_threads=1
* The search's XSPICE bridges make ngspice cut the truncation tolerance trtol from 7 to 1 for the whole
* circuit. This keeps the default, which takes about a third less time (design notes, Time step and the
* window's end).
set xtrtol=7
save v(outp) v(outn) v(done)
* At 1 ns the run at fast stopped with a time step too small as the detector switched at a window's
* close (design notes, Time step and the window's end).
tran 0.5n 14330n uic

let half = vdd/2
set half = $&half
meas tran t_done when v(done)=$half rise=1

* each point is the input in mV and the differential output in V, for the post script's fit
let vod = v(outp) - v(outn)
meas tran vod_0 find vod at=7920n
echo "lin point 0: in_mv 0 vod_v $&vod_0"
meas tran vod_1 find vod at=8720n
echo "lin point 1: in_mv 6.25 vod_v $&vod_1"
meas tran vod_2 find vod at=9520n
echo "lin point 2: in_mv 12.5 vod_v $&vod_2"
meas tran vod_3 find vod at=10320n
echo "lin point 3: in_mv 18.75 vod_v $&vod_3"
meas tran vod_4 find vod at=11120n
echo "lin point 4: in_mv 25 vod_v $&vod_4"
meas tran vod_5 find vod at=11920n
echo "lin point 5: in_mv 31.25 vod_v $&vod_5"
meas tran vod_6 find vod at=12720n
echo "lin point 6: in_mv 37.5 vod_v $&vod_6"
meas tran vod_7 find vod at=13520n
echo "lin point 7: in_mv 43.75 vod_v $&vod_7"
meas tran vod_8 find vod at=14320n
echo "lin point 8: in_mv 50 vod_v $&vod_8"
.endc
.end
