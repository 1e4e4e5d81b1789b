* programmed inputs of the sequencer, each bit from its parameter through 1 kOhm
* (set seq_amplitude, seq_pulses and seq_period before this include)
vamplitude4 amplitude4_source 0 {vdd*(floor(seq_amplitude/16)-2*floor(seq_amplitude/32))}
ramplitude4 amplitude4_source amplitude4 1k
vamplitude3 amplitude3_source 0 {vdd*(floor(seq_amplitude/8)-2*floor(seq_amplitude/16))}
ramplitude3 amplitude3_source amplitude3 1k
vamplitude2 amplitude2_source 0 {vdd*(floor(seq_amplitude/4)-2*floor(seq_amplitude/8))}
ramplitude2 amplitude2_source amplitude2 1k
vamplitude1 amplitude1_source 0 {vdd*(floor(seq_amplitude/2)-2*floor(seq_amplitude/4))}
ramplitude1 amplitude1_source amplitude1 1k
vamplitude0 amplitude0_source 0 {vdd*(floor(seq_amplitude/1)-2*floor(seq_amplitude/2))}
ramplitude0 amplitude0_source amplitude0 1k
vpulses7 pulses7_source 0 {vdd*(floor(seq_pulses/128)-2*floor(seq_pulses/256))}
rpulses7 pulses7_source pulses7 1k
vpulses6 pulses6_source 0 {vdd*(floor(seq_pulses/64)-2*floor(seq_pulses/128))}
rpulses6 pulses6_source pulses6 1k
vpulses5 pulses5_source 0 {vdd*(floor(seq_pulses/32)-2*floor(seq_pulses/64))}
rpulses5 pulses5_source pulses5 1k
vpulses4 pulses4_source 0 {vdd*(floor(seq_pulses/16)-2*floor(seq_pulses/32))}
rpulses4 pulses4_source pulses4 1k
vpulses3 pulses3_source 0 {vdd*(floor(seq_pulses/8)-2*floor(seq_pulses/16))}
rpulses3 pulses3_source pulses3 1k
vpulses2 pulses2_source 0 {vdd*(floor(seq_pulses/4)-2*floor(seq_pulses/8))}
rpulses2 pulses2_source pulses2 1k
vpulses1 pulses1_source 0 {vdd*(floor(seq_pulses/2)-2*floor(seq_pulses/4))}
rpulses1 pulses1_source pulses1 1k
vpulses0 pulses0_source 0 {vdd*(floor(seq_pulses/1)-2*floor(seq_pulses/2))}
rpulses0 pulses0_source pulses0 1k
vperiod7 period7_source 0 {vdd*(floor(seq_period/128)-2*floor(seq_period/256))}
rperiod7 period7_source period7 1k
vperiod6 period6_source 0 {vdd*(floor(seq_period/64)-2*floor(seq_period/128))}
rperiod6 period6_source period6 1k
vperiod5 period5_source 0 {vdd*(floor(seq_period/32)-2*floor(seq_period/64))}
rperiod5 period5_source period5 1k
vperiod4 period4_source 0 {vdd*(floor(seq_period/16)-2*floor(seq_period/32))}
rperiod4 period4_source period4 1k
vperiod3 period3_source 0 {vdd*(floor(seq_period/8)-2*floor(seq_period/16))}
rperiod3 period3_source period3 1k
vperiod2 period2_source 0 {vdd*(floor(seq_period/4)-2*floor(seq_period/8))}
rperiod2 period2_source period2 1k
vperiod1 period1_source 0 {vdd*(floor(seq_period/2)-2*floor(seq_period/4))}
rperiod1 period1_source period1 1k
vperiod0 period0_source 0 {vdd*(floor(seq_period/1)-2*floor(seq_period/2))}
rperiod0 period0_source period0 1k

* the programmed values as levels, for the post-processing
vprogram_amplitude program_amplitude 0 {seq_amplitude}
vprogram_pulses program_pulses 0 {seq_pulses}
vprogram_period program_period 0 {seq_period}
