* differential-difference comparator

.subckt comparator vdd vss in_p in_n ramp pedestal icmp comp

* tail bias, self-biased low-voltage cascode
xrbias icmp bias_gate vss sky130_fd_pr__res_high_po_0p69 l=125 $ splits the headroom under pair b, about 50 mV of saturation margin each for unit and cascode
xrefcas bias_gate icmp bias_mid vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ wide for a low saturation voltage
xrefbot bias_mid bias_gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=16 ad=13.92 as=13.92 pd=96.6 ps=96.6 $ tail unit, w/l 3 for a low saturation voltage, large area for matching

* tails of pair a
xcasap src_ap icmp mid_ap vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail cascode
xbotap mid_ap bias_gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=16 ad=13.92 as=13.92 pd=96.6 ps=96.6 $ tail unit
xcasan src_an icmp mid_an vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail cascode
xbotan mid_an bias_gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=16 ad=13.92 as=13.92 pd=96.6 ps=96.6 $ tail unit

* tails of pair b
xcasbr src_br icmp mid_br vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail cascode
xbotbr mid_br bias_gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=16 ad=13.92 as=13.92 pd=96.6 ps=96.6 $ tail unit
xcasbp src_bp icmp mid_bp vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail cascode
xbotbp mid_bp bias_gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=16 ad=13.92 as=13.92 pd=96.6 ps=96.6 $ tail unit

* pair a on the preamp outputs
xpap x in_p src_ap vss sky130_fd_pr__nfet_01v8_lvt w=16 l=14 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ overdrive near 0.12 v keeps pair b's source above the tail at ff, area for offset
xpan y in_n src_an vss sky130_fd_pr__nfet_01v8_lvt w=16 l=14 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ same as pair b
xrdega0 src_ap dega vss sky130_fd_pr__res_high_po_0p69 l=105 $ half of 100 kohm, gm r at least 3; the tails' current noise reaches the input as i r
xrdega1 dega src_an vss sky130_fd_pr__res_high_po_0p69 l=105 $ half of 100 kohm

* pair b on ramp and pedestal
xpbr y ramp src_br vss sky130_fd_pr__nfet_01v8_lvt w=16 l=14 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ identical to pair a
xpbp x pedestal src_bp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=14 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ identical to pair a
xrdegb0 src_br degb vss sky130_fd_pr__res_high_po_0p69 l=105 $ half of 100 kohm
xrdegb1 degb src_bp vss sky130_fd_pr__res_high_po_0p69 l=105 $ half of 100 kohm

* mirror load
xloadx x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ low overdrive for headroom, area for offset
xloady y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ matched to the diode

* first stage bandwidth
xcband y vdd sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf puts the y pole near 14 khz, so white noise is integrated over about 20 khz, and the added delay repeats in both steps

* second stage
* The stage2 tail has no cascode on icmp, because its swing kicked the shared cascode gates and made comp chatter.
xstage2 stage2 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=10 ad=2.18 as=2.18 pd=15.58 ps=15.58 $ an eighth of the load at a quarter of its current, so y sits at x at the flip
xbots2 stage2 bias_gate vss vss sky130_fd_pr__nfet_01v8 w=12 l=16 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ quarter tail unit, no cascode on the shared gate line

* output inverters
xinv1n inv1 stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xinv1p inv1 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
xinv2n comp inv1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the buffer input
xinv2p comp inv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet

.ends comparator
