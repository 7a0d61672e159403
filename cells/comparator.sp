* calibration comparator, two-pair dynamic latch
.subckt comparator OUTP OUTN THP THN CMPCLK CAL CMP VDD VSS

* input buffers
XMCKP clkb CMPCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMCKN clkb CMPCLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMCAP calb CAL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMCAN calb CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* clock gate, ck = CMPCLK and CAL
XMGP1 gmid clkb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMGP2 ckg calb gmid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMGN1 ckg clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMGN2 ckg calb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMDP1 ckn ckg VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMDN1 ckn ckg VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMDP2 ck ckn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMDN2 ck ckn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* tail enable, dropped once the latch has decided
* Stopping the first stage keeps dx and dy above the pair sources, so the input devices never reach triode
* and their channel charge does not kick OUTP and OUTN when the stage resets.
XME1 enb ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XME2 enb lpb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XME3 enb lnb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XME4 enb ck e1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XME5 e1 lpb e2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XME6 e2 lnb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XME7 en enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XME8 en enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* tail reference, on only while CAL
* The long PMOS is the feed resistor. Its saturation current falls with VDD and process about as fast as it
* rises with the cold mobility, so the reference stays near 0.36 uA at every corner.
XMREF nb calb VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMDIO nb nb VSS VSS sg13_lv_nmos w=4u l=8u ng=2 as=1.6p ad=0.8p ps=9.6u pd=4.8u
XMOFF nb calb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ tails hard off while idle

* tails, 3x the reference, steered to VDD between decisions
* The tails run for the whole calibration, so their drains hardly move and nothing couples into nb.
* Tail B is 4% wider because its drain sits about 0.18 V lower than tail A's.
XMTA ta nb VSS VSS sg13_lv_nmos w=12u l=8u ng=6 as=3.2p ad=2.4p ps=19.2u pd=14.4u
XMTB tb nb VSS VSS sg13_lv_nmos w=12.48u l=8u ng=6 as=3.3p ad=2.5p ps=20u pd=15u
XMSA sa en ta VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMSB sb en tb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMDA VDD enb ta VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMDB VDD enb tb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* pair A, OUTP against THP
XMA1 dx OUTP sa VSS sg13_lv_nmos w=24u l=5u ng=2 as=9.6p ad=4.8p ps=49.6u pd=24.8u
XMA2 dy THP sa VSS sg13_lv_nmos w=24u l=5u ng=2 as=9.6p ad=4.8p ps=49.6u pd=24.8u

* pair B, THN against OUTN
XMB1 dx THN sb VSS sg13_lv_nmos w=24u l=5u ng=2 as=9.6p ad=4.8p ps=49.6u pd=24.8u
XMB2 dy OUTN sb VSS sg13_lv_nmos w=24u l=5u ng=2 as=9.6p ad=4.8p ps=49.6u pd=24.8u

* first stage reset
XMR1 dx ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMR2 dy ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* second stage, PMOS inputs on the integrating nodes
XMI1 lp dx VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
XMI2 ln dy VDD VDD sg13_lv_pmos w=3u l=2u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
XMN1 lp ln VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
XMN2 ln lp VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
XMZ1 lp ckn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMZ2 ln ckn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* latch output buffers
* They keep the enable and SR latch edges off lp and ln, which sit near ground with only a few fF on them.
XMQ1 lpb lp VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMQ2 lpb lp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMQ3 lnb ln VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMQ4 lnb ln VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* SR latch, set when lp rises
XMS1 q lpb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMS2 q qb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMS3 q lpb s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMS4 s1 qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMS5 qb lnb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMS6 qb q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMS7 qb lnb s2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMS8 s2 q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* output
XMOP CMP qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMON CMP qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* wire estimates
Cwdx dx VSS 2f
Cwdy dy VSS 2f
Cwlp lp VSS 1f
Cwln ln VSS 1f
Cwsa sa VSS 2f
Cwsb sb VSS 2f
.ends comparator
