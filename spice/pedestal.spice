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
xcreset0 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pf unit, 25 pf in all, units of 25 um because the generator stops at 30 um
xcreset1 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset2 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset3 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset4 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset5 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset6 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset7 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset8 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset9 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset10 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset11 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset12 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset13 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset14 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset15 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset16 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset17 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset18 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcreset19 reset_level vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit

* pedestal tap decoupling
xcped0 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pf unit, 25 pf in all
xcped1 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped2 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped3 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped4 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped5 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped6 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped7 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped8 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped9 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped10 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped11 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped12 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped13 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped14 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped15 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped16 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped17 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped18 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcped19 pedestal vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit

* vset tap decoupling
xcvset0 vset vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pf unit, 10 pf in all
xcvset1 vset vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcvset2 vset vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcvset3 vset vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcvset4 vset vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcvset5 vset vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcvset6 vset vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcvset7 vset vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit

.ends pedestal
