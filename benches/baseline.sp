* idle output baseline after the holder has settled at one code of the trim: the bench runs it at both
* end codes (trim), each from the .nodeset of its own operating point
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

* the two end codes stand for the trim range, where a trim search for each of the 30 seeded samples would
* cost more
.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xholder.hold) v(hold_low) v(hold_high)
tran 2n 3u 0 2n
wrdata baseline.txt v(out) v(xdut.xholder.hold) v(hold_low) v(hold_high)
.endc
.end
