.subckt preamp vdd vss in_p in_n out_p out_n ipre

* input pair
xm1 out_n in_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=512 l=0.5 ad=148.48 as=148.48 pd=1024.58 ps=1024.58 $ 256 um2 for offset, wide for weak inversion
xm2 out_p in_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=512 l=0.5 ad=148.48 as=148.48 pd=1024.58 ps=1024.58 $ 256 um2 for offset, wide for weak inversion

* degeneration
xrs1 src_p tail vss sky130_fd_pr__res_high_po_5p73 l=5.5 $ sets gain with 1/gm
xrs2 src_n tail vss sky130_fd_pr__res_high_po_5p73 l=5.5 $ sets gain with 1/gm

* loads
* Each load is two series units, interleaved with the other load's in the layout.
xrl1a vdd load_n vss sky130_fd_pr__res_high_po_1p41 l=72.75 $ half of 145.5, 0.5 V drop at 15 uA
xrl1b load_n out_n vss sky130_fd_pr__res_high_po_1p41 l=72.75 $ other half
xrl2a vdd load_p vss sky130_fd_pr__res_high_po_1p41 l=72.75 $ half of 145.5, 0.5 V drop at 15 uA
xrl2b load_p out_p vss sky130_fd_pr__res_high_po_1p41 l=72.75 $ other half

* bandwidth
* Each half is eight 27.4 um units, 6006 um2 against 77.5 um square, because the generator stops at 30 um.
xc1_0 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit of one 12 pF half
xc1_1 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc1_2 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc1_3 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc1_4 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc1_5 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc1_6 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc1_7 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc2_0 out_n out_p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit of the other half, plates swapped
xc2_1 out_n out_p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc2_2 out_n out_p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc2_3 out_n out_p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc2_4 out_n out_p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc2_5 out_n out_p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc2_6 out_n out_p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit
xc2_7 out_n out_p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ unit

* tail mirror
xmd ipre ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, low overdrive for tail headroom
xmt1 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmt2 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmt3 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmt4 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmt5 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmt6 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmt7 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmt8 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmt9 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmt10 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmt11 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xmt12 tail ipre vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit

.ends preamp
