* start-up from a 10 us supply ramp, every node from zero, rst_n low for 20 us
.param cdet=50p
.param supply_start=0 supply_ramp=10u
.include circuit/channel.spice
.include build/bench/outstage_x63.spice
.include benches/fixture.inc
cdet in 0 {cdet}
iq in 0 0

* controls: code 0, no injection, test mode off, reset released at 20 us
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vinject inject_source 0 0
rinject inject_source inject 1k
vtest_en test_en_source 0 0
rtest_en test_en_source test_en 1k
vrst_n rst_n_source 0 pwl(0 0 20u 0 20.01u {vdd})
rrst_n rst_n_source rst_n 1k

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vdd)
tran 100n 1.4m 0 200n uic
wrdata startup.txt v(out) v(vdd)
.endc
.end
