* calibration comparator, two input pairs into a dynamic latch
.subckt comparator OUTP OUTN THP THN CMPCLK CAL CMP VDD VSS

* input buffers, logic at minimum size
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
XME1 enb ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XME2 enb lpb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XME3 enb lnb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XME4 enb ck e1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XME5 e1 lpb e2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XME6 e2 lnb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XME7 en enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XME8 en enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* tail reference, on only while CAL
* The long PMOS is the feed resistor. Its current tracks neither VDD nor temperature much, so the reference
* stays between 1.1 and 1.6 uA over the corners and starts with no help, as there is no loop to hold it off.
XMREF nb calb VDD VDD sg13_lv_pmos w=0.15u l=4u ng=1 as=0.06p ad=0.06p ps=1.1u pd=1.1u
XMDIO nb nb VSS VSS sg13_lv_nmos w=4u l=8u ng=2 as=1.6p ad=0.8p ps=9.6u pd=4.8u $ 2 um fingers like the tails
XMOFF nb calb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ tails hard off while idle

* tails, 5x the reference, steered to VDD between decisions
* The tails run for the whole calibration, so their drains hardly move and nothing couples into nb.
* Tail B is 4% wider because its drain sits about 0.18 V lower than tail A's. Equal currents give equal gm,
* which keeps the common-mode kick of the pairs out of the decision.
XMTA ta nb VSS VSS sg13_lv_nmos w=20u l=8u ng=10 as=4.8p ad=4p ps=28.8u pd=24u $ long, matched to 1%
XMTB tb nb VSS VSS sg13_lv_nmos w=20.8u l=8u ng=10 as=5p ad=4.2p ps=30u pd=25u
XMSA sa en ta VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMSB sb en tb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMDA VDD enb ta VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMDB VDD enb tb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* input pairs
* All four devices are equal, 143 um2 each for an offset sigma of 0.65 mV over both pairs. A larger stacked
* or longer threshold device would average better but differs from the OUTP device in DC by 0.6 to 1.8 mV.
* pair A, OUTP against THP
XMA1 dx OUTP sa VSS sg13_lv_nmos w=26u l=5.5u ng=2 as=10.4p ad=5.2p ps=53.6u pd=26.8u
XMA2 dy THP sa VSS sg13_lv_nmos w=26u l=5.5u ng=2 as=10.4p ad=5.2p ps=53.6u pd=26.8u

* pair B, THN against OUTN
XMB1 dx THN sb VSS sg13_lv_nmos w=26u l=5.5u ng=2 as=10.4p ad=5.2p ps=53.6u pd=26.8u
XMB2 dy OUTN sb VSS sg13_lv_nmos w=26u l=5.5u ng=2 as=10.4p ad=5.2p ps=53.6u pd=26.8u

* first stage reset
XMR1 dx ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u $ small, little injection
XMR2 dy ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* second stage, PMOS inputs on the integrating nodes
* The inputs use L = 2 um for a low threshold, so the latch fires while dx and dy are still above the pair-A
* source at the slow corner.
XMI1 lp dx VDD VDD sg13_lv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u $ 0.12 mV at the input per sigma
XMI2 ln dy VDD VDD sg13_lv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
XMN1 lp ln VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u $ 0.13 mV at the input per sigma
XMN2 ln lp VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMZ1 lp ckn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u $ least injection mismatch
XMZ2 ln ckn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* latch output buffers
* They keep the enable and SR latch edges off lp and ln while these are still resolving.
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
Cwdx dx VSS 2f $ wire estimate
Cwdy dy VSS 2f $ wire estimate
Cwlp lp VSS 1f $ wire estimate
Cwln ln VSS 1f $ wire estimate
Cwsa sa VSS 2f $ wire estimate
Cwsb sb VSS 2f $ wire estimate
.ends comparator
