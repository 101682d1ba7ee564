* differential-difference comparator

.subckt comparator vdd vss in_p in_n ramp pedestal icmp comp

* tail bias, self-biased low-voltage cascode
xrbias icmp bias_gate vss sky130_fd_pr__res_high_po_0p69 l=100 $ drop just above the cascode overdrive
xrefcas bias_gate icmp bias_mid vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ wide for a low saturation voltage
xrefbot bias_mid bias_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ tail unit, large area for matching

* tails of pair a
xcasap src_ap icmp mid_ap vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail cascode
xbotap mid_ap bias_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ tail unit
xcasan src_an icmp mid_an vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail cascode
xbotan mid_an bias_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ tail unit

* tails of pair b
xcasbr src_br icmp mid_br vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail cascode
xbotbr mid_br bias_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ tail unit
xcasbp src_bp icmp mid_bp vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail cascode
xbotbp mid_bp bias_gate vss vss sky130_fd_pr__nfet_01v8 w=32 l=16 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ tail unit

* pair a on the preamp outputs
xpap x in_p src_ap vss sky130_fd_pr__nfet_01v8_lvt w=8 l=14 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ overdrive near 0.2 v, area for offset
xpan y in_n src_an vss sky130_fd_pr__nfet_01v8_lvt w=8 l=14 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same as pair b
xrdega0 src_ap dega vss sky130_fd_pr__res_high_po_0p69 l=158 $ half of 150 kohm, gm r near 3.7
xrdega1 dega src_an vss sky130_fd_pr__res_high_po_0p69 l=158 $ half of 150 kohm

* pair b on ramp and pedestal
xpbr y ramp src_br vss sky130_fd_pr__nfet_01v8_lvt w=8 l=14 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ identical to pair a
xpbp x pedestal src_bp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=14 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ identical to pair a
xrdegb0 src_br degb vss sky130_fd_pr__res_high_po_0p69 l=158 $ half of 150 kohm
xrdegb1 degb src_bp vss sky130_fd_pr__res_high_po_0p69 l=158 $ half of 150 kohm

* mirror load
xloadx x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ low overdrive for headroom, area for offset
xloady y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ matched to the diode

* second stage
xstage2 stage2 y vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ load current density, small gate on the high-impedance node
xbots2 stage2 bias_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate, its channel charge kicks the shared bias line as stage2 swings

* output inverters
xinv1n inv1 stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xinv1p inv1 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nfet
xinv2n comp inv1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the buffer input
xinv2p comp inv1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the nfet

.ends comparator
