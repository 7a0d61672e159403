* CDS sampling switches with the calibration input select
.subckt cds_input COL VCAL CAL XP XN SRST SSIG SX VDD VDDH VSS

* CAL level shifter
* minimum lv inverters make CAL's two phases for the hv cross-coupled pair
XMI1P calb CAL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMI1N calb CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMI2P cali calb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMI2N cali calb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.23p ad=0.23p ps=1.9u pd=1.9u
* pull-downs see only VDD on their gates at slow, so they are much stronger than the long pull-ups
XMLS1N calhb cali VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMLS2N calh calb VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.8p ad=1.8p ps=8.9u pd=8.9u
XMLS1P calhb calh VDDH VDDH sg13_hv_pmos w=0.5u l=2u as=0.23p ad=0.23p ps=1.9u pd=1.9u
XMLS2P calh calhb VDDH VDDH sg13_hv_pmos w=0.5u l=2u as=0.23p ad=0.23p ps=1.9u pd=1.9u

* phase buffers on VDDH
* two hv inverters each, about 2 ns edges into the 6u samplers and their dummies; both stages are drivers
XMS1P srstb SRST VDDH VDDH sg13_hv_pmos w=2u l=0.45u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMS1N srstb SRST VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMS2P srsti srstb VDDH VDDH sg13_hv_pmos w=2u l=0.45u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMS2N srsti srstb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMG1P ssigb SSIG VDDH VDDH sg13_hv_pmos w=2u l=0.45u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMG1N ssigb SSIG VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMG2P ssigi ssigb VDDH VDDH sg13_hv_pmos w=2u l=0.45u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMG2N ssigi ssigb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMX1P sxb SX VDDH VDDH sg13_hv_pmos w=2u l=0.45u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMX1N sxb SX VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.45p ad=0.45p ps=2.9u pd=2.9u
XMX2P sxi sxb VDDH VDDH sg13_hv_pmos w=2u l=0.45u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMX2N sxi sxb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.45p ad=0.45p ps=2.9u pd=2.9u

* input select
* transmission gates of about 400 Ohm between 1.2 and 2.0 V, half of the 1.5 kOhm path budget with the sampler
XMCN COL calhb in VSS sg13_hv_nmos w=6u l=0.45u as=2.7p ad=2.7p ps=12.9u pd=12.9u
XMCP COL calh in VDDH sg13_hv_pmos w=6u l=0.45u as=2.7p ad=2.7p ps=12.9u pd=12.9u
XMVN VCAL calh in VSS sg13_hv_nmos w=6u l=0.45u as=2.7p ad=2.7p ps=12.9u pd=12.9u
XMVP VCAL calhb in VDDH sg13_hv_pmos w=6u l=0.45u as=2.7p ad=2.7p ps=12.9u pd=12.9u

* samplers
* equal for XP and XN, so their opening steps cancel in the difference; half-size dummies on the plate side
XMRN in srsti XP VSS sg13_hv_nmos w=6u l=0.45u as=2.7p ad=2.7p ps=12.9u pd=12.9u
XMRP in srstb XP VDDH sg13_hv_pmos w=6u l=0.45u as=2.7p ad=2.7p ps=12.9u pd=12.9u
XMRDN XP srstb XP VSS sg13_hv_nmos w=3u l=0.45u as=1.35p ad=1.35p ps=6.9u pd=6.9u
XMRDP XP srsti XP VDDH sg13_hv_pmos w=3u l=0.45u as=1.35p ad=1.35p ps=6.9u pd=6.9u
XMSN in ssigi XN VSS sg13_hv_nmos w=6u l=0.45u as=2.7p ad=2.7p ps=12.9u pd=12.9u
XMSP in ssigb XN VDDH sg13_hv_pmos w=6u l=0.45u as=2.7p ad=2.7p ps=12.9u pd=12.9u
XMSDN XN ssigb XN VSS sg13_hv_nmos w=3u l=0.45u as=1.35p ad=1.35p ps=6.9u pd=6.9u
XMSDP XN ssigi XN VDDH sg13_hv_pmos w=3u l=0.45u as=1.35p ad=1.35p ps=6.9u pd=6.9u

* plate short
XMXN XP sxi XN VSS sg13_hv_nmos w=2u l=0.45u as=0.9p ad=0.9p ps=4.9u pd=4.9u
XMXP XP sxb XN VDDH sg13_hv_pmos w=2u l=0.45u as=0.9p ad=0.9p ps=4.9u pd=4.9u

* wire estimate
Cwin in VSS 20f
.ends cds_input
