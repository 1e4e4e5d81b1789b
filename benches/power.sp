* channel supply power at idle
.param cdet=50p
.include circuit/channel.spice
.include build/bench/outstage_x63.spice
.include benches/fixture.inc
cdet in 0 {cdet}
iq in 0 0

.include benches/controls_idle.inc

.control
set num_threads=1
save v(vdd_source) i(vsupply)
tran 1n 3u
let supply = -v(vdd_source)*i(vsupply)
meas tran supply_avg avg supply from=1u to=3u
let power_mw = supply_avg*1000
echo "power_mw = $&power_mw"
.endc
.end
