* channel under test with its bench surroundings

.param trim3={floor(trim/8)} trim2={floor(trim/4)-2*floor(trim/8)}
.param trim1={floor(trim/2)-2*floor(trim/4)} trim0={trim-2*floor(trim/2)}

* supply, reference current and baseline reference
.param supply_start={vdd} supply_ramp=1n
vsupply vdd_source 0 dc {vdd} pwl(0 {supply_start} {supply_ramp} {vdd})
rsupply vdd_source vdd 0.2
iiref vdd iref 10u
riref vdd iref 20meg
vvbl vbl_source 0 0.35
rvbl vbl_source vbl 1k

* static trim code
vtrim0 trim0_source 0 {trim0*vdd}
vtrim1 trim1_source 0 {trim1*vdd}
vtrim2 trim2_source 0 {trim2*vdd}
vtrim3 trim3_source 0 {trim3*vdd}
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k

* loads
cout out 0 2p
ctest test_out 0 5p

* 63 idle test drivers of the other channels on the shared bus
vidle vdd_idle 0 {vdd}
vidle_in idle_in 0 {0.55*vdd}
vidle_vx idle_vx 0 {(7*0.55*vdd-0.35)/6}
iidle vdd_idle idle_ibn {63*10u}
xidle vdd_idle 0 idle_in idle_vx idle_ibn 0 test_out outstage_x63

xdut vdd 0 in out test_out vbl iref trim0 trim1 trim2 trim3
+ code0 code1 code2 code3 code4 inject test_en rst_n channel
