* bogstripshaper channel, analog top level

.subckt channel vdd vss in out test_out vbl iref trim0 trim1 trim2 trim3
+ code0 code1 code2 code3 code4 inject test_en rst_n

xbias vdd vss iref trim0 trim1 trim2 trim3 vcm csa_ibn csa_ibp shp_ibn shp_ibq os_ibn td_ibn blh_ibn inj_ibp bias
xcsa vdd vss in csa vrep vgf csa_ibn csa_ibp csa
xinjector vdd vss inj_ibp code0 code1 code2 code3 code4 inject in injector
xshaper vdd vss csa vrep vgf vcm shp_ibn shp_ibq bq2 shaper
xoutput vdd vss bq2 vx os_ibn vdd out outstage
xdriver vdd vss bq2 vt td_ibn test_en test_out outstage
xholder vdd vss out vbl rst_n blh_ibn vx vt blh

* wire estimates between blocks
cw_in in vss 60f
cw_csa csa vss 30f
cw_vrep vrep vss 20f
cw_vgf vgf vss 20f
cw_vcm vcm vss 40f
cw_bq2 bq2 vss 40f
cw_vx vx vss 40f
cw_vt vt vss 40f
cw_out out vss 30f
cw_test_out test_out vss 30f
cw_bias csa_ibn vss 20f
cw_bias2 csa_ibp vss 20f
cw_bias3 shp_ibn vss 20f
cw_bias4 shp_ibq vss 20f
cw_bias5 os_ibn vss 20f
cw_bias6 td_ibn vss 20f
cw_bias7 blh_ibn vss 20f
cw_bias8 inj_ibp vss 20f
.ends channel
