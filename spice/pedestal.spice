* pedestal divider

.subckt pedestal vref vss vset reset_level pedestal

* ten equal units, 20 kohm each, two per fifth of vref
xunit0 vss tap1 vss sky130_fd_pr__res_high_po_1p41 l=85.5 $ unit of the string, ratios are unit counts
xunit1 tap1 tap2 vss sky130_fd_pr__res_high_po_1p41 l=85.5 $ unit
xunit2 tap2 tap3 vss sky130_fd_pr__res_high_po_1p41 l=85.5 $ unit
xunit3 tap3 vset vss sky130_fd_pr__res_high_po_1p41 l=85.5 $ unit
xunit4 vset tap5 vss sky130_fd_pr__res_high_po_1p41 l=85.5 $ unit
xunit5 tap5 reset_level vss sky130_fd_pr__res_high_po_1p41 l=85.5 $ unit
xunit6 reset_level tap7 vss sky130_fd_pr__res_high_po_1p41 l=85.5 $ unit
xunit7 tap7 pedestal vss sky130_fd_pr__res_high_po_1p41 l=85.5 $ unit
xunit8 pedestal tap9 vss sky130_fd_pr__res_high_po_1p41 l=85.5 $ unit
xunit9 tap9 vref vss sky130_fd_pr__res_high_po_1p41 l=85.5 $ unit

* reset tap decoupling
* The ramp dumps up to 4 pC into this tap at every reset, so it carries the largest capacitor.
xcreset0 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf unit, 25 pf in all
xcreset1 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf unit
xcreset2 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf unit
xcreset3 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf unit
xcreset4 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf unit

* pedestal tap decoupling
xcped0 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf unit, 25 pf in all
xcped1 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf unit
xcped2 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf unit
xcped3 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf unit
xcped4 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf unit

* vset tap decoupling
xcvset0 vset vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf unit, 10 pf in all
xcvset1 vset vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf unit

.ends pedestal
