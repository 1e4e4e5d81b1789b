* headroom of the csa and stage 1 at 50 fC of either sign
.param cdet=50p
.include circuit/channel.spice
.include build/bench/outstage_x63.spice
.include benches/fixture.inc
.include benches/controls_idle.inc
cdet in 0 {cdet}

* 50 fC of electrons at 1 us, then 50 fC of holes at 4 us as the injector's return edge gives
iq in 0 pwl(0 0 1u 0 1.0005u 33.333u 1.0015u 33.333u 1.002u 0 4u 0 4.0005u -33.333u 4.0015u -33.333u 4.002u 0)

.options method=gear
.control
set num_threads=1
save @m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcsa.xmc.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcsa.xmc.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcsa.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcsa.xm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcsa.xm3.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xcsa.xm3.msky130_fd_pr__nfet_03v3_nvt[vdsat] @m.xdut.xcsa.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcsa.xm4.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcsa.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcsa.xm5.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcsa.xsk.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcsa.xsk.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xshaper.xms5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xshaper.xms5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xshaper.xms6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xshaper.xms6.msky130_fd_pr__pfet_01v8[vdsat]
tran 2n 6u 0 2n
let m_csa_m1 = (abs(@m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran csa_m1_margin_mv min m_csa_m1 from=0.9u to=6u
echo "csa_m1_margin_mv = $&csa_m1_margin_mv"
let m_csa_mc = (abs(@m.xdut.xcsa.xmc.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xcsa.xmc.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran csa_mc_margin_mv min m_csa_mc from=0.9u to=6u
echo "csa_mc_margin_mv = $&csa_mc_margin_mv"
let m_csa_m2 = (abs(@m.xdut.xcsa.xm2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcsa.xm2.msky130_fd_pr__nfet_01v8[vdsat]))*1000
meas tran csa_m2_margin_mv min m_csa_m2 from=0.9u to=6u
echo "csa_m2_margin_mv = $&csa_m2_margin_mv"
let m_csa_m3 = (abs(@m.xdut.xcsa.xm3.msky130_fd_pr__nfet_03v3_nvt[vds])-abs(@m.xdut.xcsa.xm3.msky130_fd_pr__nfet_03v3_nvt[vdsat]))*1000
meas tran csa_m3_margin_mv min m_csa_m3 from=0.9u to=6u
echo "csa_m3_margin_mv = $&csa_m3_margin_mv"
let m_csa_m4 = (abs(@m.xdut.xcsa.xm4.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xcsa.xm4.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran csa_m4_margin_mv min m_csa_m4 from=0.9u to=6u
echo "csa_m4_margin_mv = $&csa_m4_margin_mv"
let m_csa_m5 = (abs(@m.xdut.xcsa.xm5.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xcsa.xm5.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran csa_m5_margin_mv min m_csa_m5 from=0.9u to=6u
echo "csa_m5_margin_mv = $&csa_m5_margin_mv"
let m_csa_sk = (abs(@m.xdut.xcsa.xsk.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xcsa.xsk.msky130_fd_pr__nfet_01v8[vdsat]))*1000
meas tran csa_sk_margin_mv min m_csa_sk from=0.9u to=6u
echo "csa_sk_margin_mv = $&csa_sk_margin_mv"
let m_shaper_ms5 = (abs(@m.xdut.xshaper.xms5.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xshaper.xms5.msky130_fd_pr__nfet_01v8[vdsat]))*1000
meas tran shaper_ms5_margin_mv min m_shaper_ms5 from=0.9u to=6u
echo "shaper_ms5_margin_mv = $&shaper_ms5_margin_mv"
let m_shaper_ms6 = (abs(@m.xdut.xshaper.xms6.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xshaper.xms6.msky130_fd_pr__pfet_01v8[vdsat]))*1000
meas tran shaper_ms6_margin_mv min m_shaper_ms6 from=0.9u to=6u
echo "shaper_ms6_margin_mv = $&shaper_ms6_margin_mv"
let min_margin_mv = csa_m1_margin_mv
if csa_mc_margin_mv < min_margin_mv
  let min_margin_mv = csa_mc_margin_mv
end
if csa_m2_margin_mv < min_margin_mv
  let min_margin_mv = csa_m2_margin_mv
end
if csa_m3_margin_mv < min_margin_mv
  let min_margin_mv = csa_m3_margin_mv
end
if csa_m4_margin_mv < min_margin_mv
  let min_margin_mv = csa_m4_margin_mv
end
if csa_m5_margin_mv < min_margin_mv
  let min_margin_mv = csa_m5_margin_mv
end
if csa_sk_margin_mv < min_margin_mv
  let min_margin_mv = csa_sk_margin_mv
end
if shaper_ms5_margin_mv < min_margin_mv
  let min_margin_mv = shaper_ms5_margin_mv
end
if shaper_ms6_margin_mv < min_margin_mv
  let min_margin_mv = shaper_ms6_margin_mv
end
echo "min_margin_mv = $&min_margin_mv"
.endc
.end
