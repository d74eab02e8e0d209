* sonde-doubler top level
.subckt sonde_doubler in_p in_n out_p out_n iref test rst_n clk pd
+ code0 code1 code2 code3 code4 code5 done atest vcc vdd_dig gnd

* signal path and duty-cycle loop
Xpath in_p in_n out_p out_n iref test pd vdac sense_a sense_b vb_ref vos_n atest wake_b vcc vcc_i vdd_dig gnd
+ doubler_path

* test-mode offset search
Xdac vb_ref code0 code1 code2 code3 code4 code5 vdac iref wake_b vcc_i vdd_dig gnd test_dac
Xcmp sense_a sense_b strobe cmp iref vcc_i vdd_dig gnd test_comparator

* estimated wire loads, removed once drawn
Cwrail vcc_i gnd 100f               $ wire load: vcc_i from the path to the DAC and the comparator
Cwwake wake_b gnd 20f               $ wire load: wake_b from the path to the DAC
Cwpd pd gnd 30f                     $ wire load: PD from its pin to the path

* SAR controller, co-simulated; the bench defines the models sar_logic, logic_in, logic_out,
* code_delay and strobe_delay
Ain [clk rst_n test cmp pd] [clk_d rst_n_d test_d cmp_d pd_d] logic_in
Asar [clk_d rst_n_d test_d cmp_d pd_d] [code5_s code4_s code3_s code2_s code1_s code0_s strobe_s done_s] sar_logic

* delays of the routed logic up to its output buffers
Ad5 code5_s code5_d code_delay
Ad4 code4_s code4_d code_delay
Ad3 code3_s code3_d code_delay
Ad2 code2_s code2_d code_delay
Ad1 code1_s code1_d code_delay
Ad0 code0_s code0_d code_delay
Ads strobe_s strobe_d strobe_delay
Add done_s done_d code_delay
Aout [code5_d code4_d code3_d code2_d code1_d code0_d strobe_d done_d]
+ [code5_q code4_q code3_q code2_q code1_q code0_q strobe_q done_q] logic_out

* output buffers of the routed logic, the kit's transistor netlists
Xbuf5 code5 code5_q vdd_dig gnd sg13g2_buf_1
Xbuf4 code4 code4_q vdd_dig gnd sg13g2_buf_1
Xbuf3 code3 code3_q vdd_dig gnd sg13g2_buf_1
Xbuf2 code2 code2_q vdd_dig gnd sg13g2_buf_1
Xbuf1 code1 code1_q vdd_dig gnd sg13g2_buf_1
Xbuf0 code0 code0_q vdd_dig gnd sg13g2_buf_1
Xbufs strobe strobe_q vdd_dig gnd sg13g2_buf_8
Xbufd done done_q vdd_dig gnd sg13g2_buf_1
.ends sonde_doubler
