* Start-up search in d_cosim, with bridges and output resistors
.subckt cal_logic CLK RST_N STROBE CMP CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CAL DONE RND VDD VSS

* Verilator library card, written by make rtl
.include ../build/rtl/cal_search_cosim.inc

* inputs, threshold at half the corner supply
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(STROBE VSS) %vd(CMP VSS)]
+ [clk_d rst_n_d strobe_d cmp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* One input and one output vector, most significant bit first. The library gives cal inverted, so
* that a second tran in the same session starts with the right level (see the wrapper).
asearch [clk_d rst_n_d strobe_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d cal_n_d done_d rnd_d] cal_search_cosim
acal cal_n_d cal_d logic_not
.model logic_not d_inverter rise_delay=10p fall_delay=10p

* Outputs through 1 kOhm. Their high level follows the parameter vdd, not the VDD pin, so a
* bench that ramps the supply must not expect the logic to follow it.
aout [code0_d code1_d code2_d code3_d code4_d code5_d cal_d done_d rnd_d]
+ [%vd(code0_o VSS) %vd(code1_o VSS) %vd(code2_o VSS) %vd(code3_o VSS) %vd(code4_o VSS)
+ %vd(code5_o VSS) %vd(cal_o VSS) %vd(done_o VSS) %vd(rnd_o VSS)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.5n t_fall=0.5n

R0 code0_o CODE0 1k
R1 code1_o CODE1 1k
R2 code2_o CODE2 1k
R3 code3_o CODE3 1k
R4 code4_o CODE4 1k
R5 code5_o CODE5 1k
R6 cal_o CAL 1k
R7 done_o DONE 1k
R8 rnd_o RND 1k

.ends cal_logic
