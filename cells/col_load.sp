* Cascoded column current sink
.subckt col_load COL VBN VBNC VSS
* cascode, wide enough to keep its source above the sink's saturation at the lowest column level
XMC COL VBNC mid VSS sg13_hv_nmos w=8u l=0.5u as=3.6p ad=3.6p ps=16.9u pd=16.9u
* sink: 7.5 times the bias diode (w=4u l=4u at 1 uA), long for matching and low 1/f noise; 7.5 uA still gives the
* follower 140 uS
XMS mid VBN VSS VSS sg13_hv_nmos w=30u l=4u as=13.5p ad=13.5p ps=60.9u pd=60.9u
.ends col_load
