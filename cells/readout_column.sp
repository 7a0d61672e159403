* Column readout channel, top level
.subckt readout_column PD RST TX SEL SRST SSIG SX AZ ORST WIN CMPCLK VCAL VCM THP THN IBIAS RST_N
+ CAL CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RND CMP OUTP OUTN COLT VDD VDDH VSS

XPIX PD COLT RST TX SEL VDDH VSS pixel_4t

* column line, 2 pF and 1 kOhm in five sections (wire estimate); the pixels sit at the far end (COLT)
R1 COLT c1 200
C1 COLT VSS 200f
R2 c1 c2 200
C2 c1 VSS 400f
R3 c2 c3 200
C3 c2 VSS 400f
R4 c3 c4 200
C4 c3 VSS 400f
R5 c4 col 200
C5 c4 VSS 400f
C6 col VSS 200f

XLOAD col VBN VBNC VSS col_load
XBIAS IBIAS RST_N VBN VBNC VDD VDDH VSS bias
XCDS col VCAL CAL XP XN SRST SSIG SX VDD VDDH VSS cds_input
XFIA XP XN OUTP OUTN VCM AZ ORST S VDD VSS fia_core
XDEL WIN SSIG CMPCLK CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 RND S VDD VSS delay_line
XCMP OUTP OUTN THP THN CMPCLK CAL CMP VDD VSS comparator
.ends readout_column
