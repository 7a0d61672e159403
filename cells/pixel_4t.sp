* 4T pixel with row select
.subckt pixel_4t PD COL RST TX SEL VDDH VSS
* transfer gate, minimum hv size
* Its source is the pinned photodiode itself, which has no diffusion of its own, so the source junction is
* left out (the kit computes one for a zero area, hence the token 1e-15); the testbench's model holds it.
XMTX fd TX PD VSS sg13_hv_nmos w=0.6u l=0.45u as=1e-15 ad=0.27p ps=1e-9 pd=2.1u
* soft reset to about VDDH - 0.65 V
XMRST VDDH RST fd VSS sg13_hv_nmos w=0.6u l=0.45u as=0.27p ad=0.27p ps=2.1u pd=2.1u
* follower: about 150 uS at 7.5 uA (typ), so the column pole stays near 30 ns
XMSF VDDH fd sfs VSS sg13_hv_nmos w=10u l=0.45u as=4.5p ad=4.5p ps=20.9u pd=20.9u
* row select, about 250 Ohm with 1.5 V of drive
XMSEL sfs SEL COL VSS sg13_hv_nmos w=10u l=0.45u as=4.5p ad=4.5p ps=20.9u pd=20.9u
* floating diffusion capacitance
* 41 fF keeps the follower's gate-source bootstrap under a quarter, so the column settles with nearly the full gm
XCFD fd VSS cap_cmim w=5.17u l=5.17u
* floating diffusion wire estimate
Cwfd fd VSS 1f
.ends pixel_4t
