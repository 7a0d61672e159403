* calibration comparator, StrongARM with two input pairs
.subckt comparator OUTP OUTN THP THN CMPCLK CAL CMP VDD VSS

* clock gate, ck = CMPCLK and CAL, minimum logic
XMG1 ckb CMPCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMG2 ckb CAL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMG3 ckb CMPCLK g1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMG4 g1 CAL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMG5 ck ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMG6 ck ckb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* tail delay, rel rises about 2 ns after ck and falls with it
* The hold switches must be open before the tails pull the pairs' channel charge from the gates.
XMD1 da ck VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMD2 da ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XRD da db VSS rppd w=0.5u l=60u b=0 $ about 31 kOhm
XCD db VSS cap_cmim w=5u l=5u $ about 40 fF
XMD3 dc db VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMD4 dc db VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMD5 relb ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMD6 relb dc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMD7 relb ck d1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMD8 d1 dc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMD9 rel relb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMD10 rel relb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* threshold hold
* THP and THN are sampled on copies of the ADC capacitors while ck is low. Each pair then has both gates
* floating on equal capacitors, so the channel charge that the tails pull from them moves both gates of a
* pair alike. With THP and THN driven through 1 kOhm the pairs' kicks (about 25 mV) moved the trip point
* by 1 to 5 mV over the corners.
XMHP1 THP ckb thph VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ small, little injection
XMHP2 THP ck thph VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMHN1 THN ckb thnh VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMHN2 THN ck thnh VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XCHP thph VSS cap_cmim w=25.77u l=25.77u $ same as the ADC capacitor on OUTP
XCHN thnh VSS cap_cmim w=25.77u l=25.77u

* tails
* Stacks of four short devices with their gates on THN, so both pairs carry the same current and so the
* same gm at every corner.
XMTA1 ta THN ta1 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMTA2 ta1 THN ta2 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMTA3 ta2 THN ta3 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMTA4 ta3 THN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMTB1 tb THN tb1 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMTB2 tb1 THN tb2 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMTB3 tb2 THN tb3 VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMTB4 tb3 THN VSS VSS sg13_lv_nmos w=8u l=0.5u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMSA sa rel ta VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ small drop at the tail current
XMSB sb rel tb VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* input pairs, all four equal
* 30u/2u is the most area that keeps the idle load on OUTP and OUTN near 93 fF.
XMA1 dx OUTP sa VSS sg13_lv_nmos w=30u l=2u ng=4 as=5.4p ad=4.8p ps=37.2u pd=32.4u
XMA2 dy thph sa VSS sg13_lv_nmos w=30u l=2u ng=4 as=5.4p ad=4.8p ps=37.2u pd=32.4u
XMB1 dx thnh sb VSS sg13_lv_nmos w=30u l=2u ng=4 as=5.4p ad=4.8p ps=37.2u pd=32.4u
XMB2 dy OUTN sb VSS sg13_lv_nmos w=30u l=2u ng=4 as=5.4p ad=4.8p ps=37.2u pd=32.4u

* latch, 8u/1u and 4u/1u to keep their mismatch small at the input
XMN1 lp ln dx VSS sg13_lv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMN2 ln lp dy VSS sg13_lv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMP1 lp ln VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMP2 ln lp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* precharge, 3u on dx and dy for the tail current during release
XMR1 lp rel VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMR2 ln rel VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMR3 dx rel VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
XMR4 dy rel VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u

* latch buffers, so the SR latch state never loads lp and ln unequally
XMQ1 lpb lp VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMQ2 lpb lp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMQ3 lnb ln VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMQ4 lnb ln VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* SR latch, CMP set when lp falls
XMS1 s1 lnb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMS2 q qb s1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMS3 q lnb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMS4 q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMS5 s2 lpb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMS6 qb q s2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMS7 qb lpb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMS8 qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* output
XMOP CMP qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMON CMP qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* wire estimates
Cwop OUTP VSS 3f $ wire estimate
Cwon OUTN VSS 3f $ wire estimate
Cwhp thph VSS 3f $ wire estimate
Cwhn thnh VSS 3f $ wire estimate
Cwdx dx VSS 3f $ wire estimate
Cwdy dy VSS 3f $ wire estimate
Cwlp lp VSS 1f $ wire estimate
Cwln ln VSS 1f $ wire estimate
.ends comparator
