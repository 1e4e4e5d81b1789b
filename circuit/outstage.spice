* output stage and tristate test driver
.subckt outstage vdd vss in vx ibn en out

* enable inverters
XMi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, static input
XMi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
XMi2n enp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMi2p enp enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet

* late enable of the clamps
* the clamps release at once when en rises but apply about 5 us after it falls, once the bias has
* faded, because a step in the driver's supply current moves the csa input with vdd
XMd1p ens enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast charge
XMDn1 ens enb ed1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twelve in series, near 2.3 MOhm, slow discharge; w=0.42 has no valid model bin at ss and 70 C
XMDn2 ed1 enb ed2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMDn3 ed2 enb ed3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMDn4 ed3 enb ed4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMDn5 ed4 enb ed5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMDn6 ed5 enb ed6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMDn7 ed6 enb ed7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMDn8 ed7 enb ed8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMDn9 ed8 enb ed9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMDn10 ed9 enb ed10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMDn11 ed10 enb ed11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMDn12 ed11 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XCd ens vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF, trips near 5 us
XMd2n ensb ens vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crowbar current on the slow input
XMd2p ensb ens vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, as XMd2n
XMd3n ensp ensb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMd3p ensp ensb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet

* bias gate, faded out when idle
XM0 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA diode, vov near 0.15
XMbs ibn enp bs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries no current
XRb bs bias vss sky130_fd_pr__res_high_po w=0.35 l=99.6 $ 100 kOhm, with XCb a 400 kHz noise filter
XCb bias vss sky130_fd_pr__cap_mim_m3_1 w=44.55 l=44.55 $ 4 pF, settles within the 1.6 us before the first test pulse
XMBo1 bias enb eb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twelve in series, near 2.3 MOhm, a 9 us fade
XMBo2 eb1 enb eb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo3 eb2 enb eb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo4 eb3 enb eb4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo5 eb4 enb eb5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo6 eb5 enb eb6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo7 eb6 enb eb7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo8 eb7 enb eb8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo9 eb8 enb eb9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo10 eb9 enb eb10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo11 eb10 enb eb11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series
XMBo12 eb11 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ series

* first stage
XM5 tail bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 80 uA, eight diode units
XM1 n1 in tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm/id near 17 at 40 uA; more area kicks bq2 at test_en edges
XM2 n2 fb tail vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ pair with XM1
XM3 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ density of the first cut, n2 near 0.37 V at slow_cold
XM4 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ pair with XM3
XM8 n1 ensp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds XM6 off when idle

* output devices
XM6 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ 60 to 70 uA beside the divider current, gm/id near 13 for the bus pole
XM7 out bias vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=9 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ 2 um fingers as the diode, 90 uA

* miller compensation, opened at the n1 side when idle
XCc out nc sky130_fd_pr__cap_mim_m3_1 w=28.15 l=28.15 $ 1.6 pF, closed loop near 9 MHz
XM9 nc ensp nz vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near 0.5 kOhm at n1's level
XRz nz n1 vss sky130_fd_pr__res_high_po w=0.35 l=3 $ 4 kOhm, balances the delay of 2 pF and of the bus

* feedback divider, gain 7
XR1 out r1 vss sky130_fd_pr__res_high_po w=1 l=11.13 $ 4 kOhm unit
XR2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=11.13 $ unit
XR3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=11.13 $ unit
XR4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=11.13 $ unit
XR5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=11.13 $ unit
XR6 r5 r6 vss sky130_fd_pr__res_high_po w=1 l=11.13 $ unit
XR7 fb vx vss sky130_fd_pr__res_high_po w=1 l=11.13 $ unit

* the divider opens at fb, not at vx: there it carries a sixth of the current for the same error, so
* the switch is a quarter of the size and the idle drivers put less on the bus
XM12 r6 ensb fb fb sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ own well on fb, near 0.45 kOhm at slow_cold, 2% of the top

Cw_out out vss 20f $ wire estimate
Cw_n1 n1 vss 5f $ wire estimate
Cw_fb fb vss 5f $ wire estimate
Cw_nc nc vss 10f $ wire estimate with the bottom plate
.ends outstage
