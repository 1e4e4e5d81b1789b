* sequencer under d_cosim, bridges at the analog pins
.model seq_logic d_cosim simulation="ivlng" sim_args=["build/rtl/sequencer.vvp"]
* one threshold, so that no input passes through unknown on its edge: Icarus counts 0 to x and x to 1 as two rising edges
.model seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

Aseq_in [clk rst_n_logic start amplitude4 amplitude3 amplitude2 amplitude1 amplitude0
+ pulses7 pulses6 pulses5 pulses4 pulses3 pulses2 pulses1 pulses0
+ period7 period6 period5 period4 period3 period2 period1 period0]
+ [d_clk d_rst_n d_start d_amp4 d_amp3 d_amp2 d_amp1 d_amp0
+ d_pul7 d_pul6 d_pul5 d_pul4 d_pul3 d_pul2 d_pul1 d_pul0
+ d_per7 d_per6 d_per5 d_per4 d_per3 d_per2 d_per1 d_per0] seq_in

Aseq [d_clk d_rst_n d_start d_amp4 d_amp3 d_amp2 d_amp1 d_amp0
+ d_pul7 d_pul6 d_pul5 d_pul4 d_pul3 d_pul2 d_pul1 d_pul0
+ d_per7 d_per6 d_per5 d_per4 d_per3 d_per2 d_per1 d_per0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_inject d_test_en d_busy] seq_logic

Aseq_out [d_code4 d_code3 d_code2 d_code1 d_code0 d_inject d_test_en d_busy]
+ [seq_code4 seq_code3 seq_code2 seq_code1 seq_code0 seq_inject seq_test_en busy] seq_out

* outputs reach the channel through 1 kOhm
rseq_code4 seq_code4 code4 1k
rseq_code3 seq_code3 code3 1k
rseq_code2 seq_code2 code2 1k
rseq_code1 seq_code1 code1 1k
rseq_code0 seq_code0 code0 1k
rseq_inject seq_inject inject 1k
rseq_test_en seq_test_en test_en 1k
