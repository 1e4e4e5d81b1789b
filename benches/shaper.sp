* shaper alone: 10 fC step from the csa, bias currents and levels from the bench
.param qin=10f cf=400f

vsupply vdd 0 {vdd}
xdut vdd 0 csa vrep vgf vcm ibn ibq bq2 shaper

* csa input level from a replica of its input device at the same density
xrep vrep vrep vdd vdd sky130_fd_pr__pfet_01v8 w=26.665 l=0.25 nf=3 ad=5.155 as=5.155 pd=36.71 ps=36.71
irep vrep 0 20u
crep vrep 0 2p

* mf's gate from ten copies of mf at 7 nA, as in the csa
xgf vgf vgf vrep 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
igf vdd vgf 70n
cgf vgf 0 1p

* bias currents at mid trim and the common-mode divider
iibn vdd ibn 10u
cibn ibn 0 1p
iibq vdd ibq 10u
cibq ibq 0 1p
rvcmt vdd vcm 160k
rvcmb vcm 0 196k
cvcm vcm 0 2p

* csa output: 25 mV step with a 9 ns rise and the 2 us return of rf cf, about vrep
ecsa csa_dc 0 vrep 0 1
vstep csa_step csa_dc dc 0 exp(0 {qin/cf} 100n 9n 100n 2u)
rcsa csa_step csa 1k

* load: the output stage's and the test driver's input devices, and the wire
xload1 ld bq2 ld 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload2 ld bq2 ld 0 sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
vld ld 0 0.2
cwire bq2 0 40f

.control
set num_threads=1
save v(bq2)
tran 0.2n 1.2u
meas tran base find v(bq2) at=99n
meas tran top max v(bq2) from=100n to=1.2u
meas tran bottom min v(bq2) from=100n to=1.2u
if (top - base) > (base - bottom)
  let peak = top - base
  let level = top - 1u
  meas tran tpeak when v(bq2)=level rise=1 from=100n
else
  let peak = base - bottom
  let level = bottom + 1u
  meas tran tpeak when v(bq2)=level fall=1 from=100n
end
let peaking_ns = (tpeak - 100n) * 1e9
let gain_mv_fc = peak * 1e3 / 10
let base_mv = base * 1e3
echo "peaking_ns = $&peaking_ns"
echo "gain_mv_fc = $&gain_mv_fc"
echo "baseline_mv = $&base_mv"
.endc
.end
