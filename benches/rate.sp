* baseline shift under 20 fC pulses at 60 kHz
.param cdet=50p
.include circuit/channel.spice
.include build/bench/outstage_x63.spice
.include benches/fixture.inc
.include benches/controls_idle.inc
cdet in 0 {cdet}

* twenty 20 fC pulses, 16.67 us apart, from 20 us
iq in 0 pwl(0 0
+ 20.0000u 0 20.0005u 13.3333u 20.0015u 13.3333u 20.0020u 0
+ 36.6667u 0 36.6672u 13.3333u 36.6682u 13.3333u 36.6687u 0
+ 53.3333u 0 53.3338u 13.3333u 53.3348u 13.3333u 53.3353u 0
+ 70.0000u 0 70.0005u 13.3333u 70.0015u 13.3333u 70.0020u 0
+ 86.6667u 0 86.6672u 13.3333u 86.6682u 13.3333u 86.6687u 0
+ 103.3333u 0 103.3338u 13.3333u 103.3348u 13.3333u 103.3353u 0
+ 120.0000u 0 120.0005u 13.3333u 120.0015u 13.3333u 120.0020u 0
+ 136.6667u 0 136.6672u 13.3333u 136.6682u 13.3333u 136.6687u 0
+ 153.3333u 0 153.3338u 13.3333u 153.3348u 13.3333u 153.3353u 0
+ 170.0000u 0 170.0005u 13.3333u 170.0015u 13.3333u 170.0020u 0
+ 186.6667u 0 186.6672u 13.3333u 186.6682u 13.3333u 186.6687u 0
+ 203.3333u 0 203.3338u 13.3333u 203.3348u 13.3333u 203.3353u 0
+ 220.0000u 0 220.0005u 13.3333u 220.0015u 13.3333u 220.0020u 0
+ 236.6667u 0 236.6672u 13.3333u 236.6682u 13.3333u 236.6687u 0
+ 253.3333u 0 253.3338u 13.3333u 253.3348u 13.3333u 253.3353u 0
+ 270.0000u 0 270.0005u 13.3333u 270.0015u 13.3333u 270.0020u 0
+ 286.6667u 0 286.6672u 13.3333u 286.6682u 13.3333u 286.6687u 0
+ 303.3333u 0 303.3338u 13.3333u 303.3348u 13.3333u 303.3353u 0
+ 320.0000u 0 320.0005u 13.3333u 320.0015u 13.3333u 320.0020u 0
+ 336.6667u 0 336.6672u 13.3333u 336.6682u 13.3333u 336.6687u 0)

.options method=gear
.control
set num_threads=1
save v(out)
tran 5n 353.333u 0 20n
meas tran before avg v(out) from=10u to=19.9u
meas tran during0 avg v(out) from=300.3333u to=303.2333u
meas tran during1 avg v(out) from=317.0000u to=319.9000u
meas tran during2 avg v(out) from=333.6667u to=336.5667u
let shift = ((during0+during1+during2)/3-before)*1000
let baseline_shift_mv = abs(shift)
echo "baseline_shift_mv = $&baseline_shift_mv"
echo "signed_shift_mv = $&shift"
.endc
.end
