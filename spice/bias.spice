* beta-multiplier bias and v-to-i

.subckt bias_core vdd vss ipre icmp pg

* pmos mirror
* The resistor between the diode's gate and the cascode gate sets the cascode bias with no extra branch.
xpa top_a pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit, area for matching
xpac pg pc top_a vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, lower density than the unit
xrc pg pc vss sky130_fd_pr__res_high_po_0p69 l=170 $ 0.2 v cascode drop
xpb top_b pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
xpbc ng pc top_b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode

* nmos pair, k = 8
xn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 2.5 ua
xn2a pc ng src vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit of the k side
xn2b pc ng src vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xn2c pc ng src vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xn2d pc ng src vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xn2e pc ng src vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xn2f pc ng src vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xn2g pc ng src vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xn2h pc ng src vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit
xr src vss vss sky130_fd_pr__res_high_po_0p69 l=62 $ n vt ln 8 over 2.5 ua

* start-up
xsu0 su1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak pull-up, three in series to stay well under 1 ua
xsu1 su2 vss su1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak pull-up
xsu2 st vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak pull-up
xsd st ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ overpowers the pull-up once the core runs
xsi pg st ng vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick from the pmos gate into the nmos gate

* outputs
xppre top_pre pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
xppre_c ipre pc top_pre vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
xpcmp top_cmp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
xpcmp_c icmp pc top_cmp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode

.ends bias_core

.subckt bias_vtoi vdd vss pg vset sense vr iramp

* input pair
xtail tail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter unit
xpset nb vset tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ body on source for headroom at 0.48 v
xpsense na sense tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ body on source for headroom at 0.48 v

* mirrors to the output
xna na na vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xnx x na vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xpx x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xpo gv x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit
xno gv nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror unit

* compensation
xcc gv vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole

* pass device and resistor
xmv fold gv vr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low gate voltage for the ota range
xrv0 vr rv1 vss sky130_fd_pr__res_high_po_0p69 l=238.7 $ quarter of 449 kohm, trimmed for the 8.8 pf that the extracted ramp node holds
xrv1 rv1 rv2 vss sky130_fd_pr__res_high_po_0p69 l=238.7 $ quarter of 449 kohm
xrv2 rv2 rv3 vss sky130_fd_pr__res_high_po_0p69 l=238.7 $ quarter of 449 kohm
xrv3 rv3 vss vss sky130_fd_pr__res_high_po_0p69 l=238.7 $ quarter of 449 kohm

* folded output
* The ramp input sits near 0.43 v at 1.62 v and -40 c, below vset, so the current is mirrored twice instead of sunk by the pass device.
xpfold fold fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low gate drop leaves the pass device its drain headroom
xpcopy nd fold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to the diode
xnsinkd nd nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
xnsink iramp nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ saturates above 0.15 v

.ends bias_vtoi

.subckt bias vdd vss vset ipre icmp iramp
xcore vdd vss ipre icmp pg bias_core

* v-to-i, loop closed at vr
xvtoi vdd vss pg vset vr vr iramp bias_vtoi
.ends bias
