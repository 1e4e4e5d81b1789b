* idle output baseline after the holder has settled
.param trim=8 cdet=50p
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

.options method=gear gminsteps=10
.control
set num_threads=1
save v(out) v(xdut.xholder.hold) v(hold_low) v(hold_high)
tran 2n 2u 0 2n
meas tran out_avg avg v(out) from=1u to=2u
meas tran hold_avg avg v(xdut.xholder.hold) from=1u to=2u
meas tran low avg v(hold_low) from=1u to=2u
meas tran high avg v(hold_high) from=1u to=2u
let baseline_mv = out_avg*1000
let hold_v = hold_avg
let hold_low_margin_mv = (hold_avg-low)*1000
let hold_high_margin_mv = (high-hold_avg)*1000
let hold_margin_mv = hold_low_margin_mv
if hold_high_margin_mv < hold_low_margin_mv
  let hold_margin_mv = hold_high_margin_mv
end
echo "baseline_mv = $&baseline_mv"
echo "hold_v = $&hold_v"
echo "hold_low_margin_mv = $&hold_low_margin_mv"
echo "hold_high_margin_mv = $&hold_high_margin_mv"
echo "hold_margin_mv = $&hold_margin_mv"
.endc
.end
