* idle output baseline after the holder has settled, at both end codes of the trim
* the bench sets the first end code, trim=0
.param cdet=50p
.include circuit/channel.spice
.include build/bench/outstage_x63.spice
.include benches/fixture.inc
.include benches/controls_idle.inc
cdet in 0 {cdet}
iq in 0 0

* usable span of the held node
.param hold_low=0.10 hold_high={vdd-0.75}
vhold_low hold_low 0 {hold_low}
vhold_high hold_high 0 {hold_high}

* a trim search for each of the 30 seeded samples would cost more than the two end codes, so they run instead
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xholder.hold) v(hold_low) v(hold_high)
tran 2n 3u 0 2n
wrdata baseline_code0.txt v(out) v(xdut.xholder.hold) v(hold_low) v(hold_high)
alterparam trim=15
reset
tran 2n 3u 0 2n
wrdata baseline_code15.txt v(out) v(xdut.xholder.hold) v(hold_low) v(hold_high)
.endc
.end
