* Cascoded column current sink
.subckt col_load COL VBN VBNC VSS
* cascode, wide enough to keep its source above the sink's saturation at the lowest column level
XMC COL VBNC mid VSS sg13_hv_nmos w=8u l=0.5u as=3.6p ad=3.6p ps=16.9u pd=16.9u
* sink: seven times the bias diode (w=4u l=4u at 1 uA), long for matching and low 1/f noise; 7.0 uA still gives
* the follower about 135 uS, and its share of the power is the largest in the channel
XMS mid VBN VSS VSS sg13_hv_nmos w=28u l=4u as=12.6p ad=12.6p ps=56.9u pd=56.9u
.ends col_load
