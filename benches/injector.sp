* gain through the injector at code 6, fired by the sequencer, against 10 fC of external charge
.param cdet=50p
.include circuit/channel.spice
.include build/bench/outstage_x63.spice
.include benches/fixture.inc
.include benches/sequencer_cosim.inc

* strip: 10 fC of external charge
cdet in 0 {cdet}
vcharge in charge 0
iq charge 0 pwl(0 0
+ 1u 0 1.0005u 6.6667u 1.0015u 6.6667u 1.002u 0)

* slow control: 10 MHz clock, reset of the logic, start at 3 us
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 1k
vrst_logic rst_logic_source 0 pwl(0 0 200n 0 201n {vdd})
rrst_logic rst_logic_source rst_n_logic 1k
vstart start_source 0 pwl(0 0 2.96u 0 2.961u {vdd} 3.06u {vdd} 3.061u 0)
rstart start_source start 1k

* the channel left reset long before this run
vrst_n rst_n_source 0 {vdd}
rrst_n rst_n_source rst_n 1k

* amplitude 6, one pulse, period 2
.param seq_amplitude=6 seq_pulses=1 seq_period=2
.include benches/sequencer_program.inc

* injection capacitance as modelled at this corner, for the post-processing
vcap_density cap_density 0 {sw_cap_mim_ca*1e15}
vcap_bias cap_bias 0 {sw_cap_mim_dw*1e6}

.options method=gear
.control
set num_threads=1
setcs rundir = "$inputdir"
setcs root = "$ROOT"
save v(out) v(inject) v(xdut.xinjector.bot) i(vcharge) v(busy) v(start) v(code0) v(code1) v(code2) v(code3) v(code4) v(program_amplitude) v(program_pulses) v(program_period) v(cap_density) v(cap_bias)
cd $root
tran 2n 6.8u 0 2n
cd $rundir
set wr_singlescale
set wr_vecnames
wrdata injector.txt v(out) v(inject) v(xdut.xinjector.bot) i(vcharge) v(busy) v(start) v(code0) v(code1) v(code2) v(code3) v(code4) v(program_amplitude) v(program_pulses) v(program_period) v(cap_density) v(cap_bias)
.endc
.end
