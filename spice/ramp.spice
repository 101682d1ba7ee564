* ramp generator

.subckt ramp vdd vss iramp reset start out

* mirror input, five units in parallel
xin0 drain_in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit, long for strong inversion
xin1 drain_in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xin2 drain_in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xin3 drain_in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xin4 drain_in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xcasin gate iramp drain_in vdd sky130_fd_pr__pfet_01v8_lvt w=10.5 l=1 ad=3.05 as=3.05 pd=21.6 ps=21.6 $ 25 times the output cascode density
xrcas gate iramp vss sky130_fd_pr__res_high_po_0p35 l=150 $ sets the cascode gate below the mirror gate

* gate filter
* The input branch carries the bias's V-to-I noise at full scale, so the output gate is filtered near 1.3 kHz, below the 2 to 15 kHz band that the ramp window and the difference pass.
* The filter capacitor returns to vdd and holds the output off while the supply comes up, so after power-up
* the two steps see the same slope only after about 1.7 ms at ss.
xrfilt0 gate filt0 vss sky130_fd_pr__res_high_po_0p35 l=1600 $ quarter of 6 mohm
xrfilt1 filt0 filt1 vss sky130_fd_pr__res_high_po_0p35 l=1600 $ quarter of 6 mohm
xrfilt2 filt1 filt2 vss sky130_fd_pr__res_high_po_0p35 l=1600 $ quarter of 6 mohm
xrfilt3 filt2 filt vss sky130_fd_pr__res_high_po_0p35 l=1600 $ quarter of 6 mohm
xcfilt0 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pf unit, 20 pf in all, large so the resistor's own noise stays filtered too
xcfilt1 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt2 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt3 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt4 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt5 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt6 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt7 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt8 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt9 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt10 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt11 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt12 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt13 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt14 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit
xcfilt15 filt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ unit

* mirror output, five units in series for 1:25
* Each unit has its own well with the body on its source, so the stack has no body effect.
xout0 stack1 filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.65 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit, 5% longer than the input unit because a stack of five units runs 5% strong
xout1 stack2 filt stack1 stack1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.65 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2 stack3 filt stack2 stack2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.65 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3 stack4 filt stack3 stack3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.65 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout4 drain_out filt stack4 stack4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.65 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xcasout out iramp drain_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak inversion for low saturation voltage

* ramp capacitor, 16 units
xcramp0 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ 0.49 pf unit, about 8.8 pf on the extracted node with pair b's gate and the wiring, 5 mv/us at the v-to-i's 1.1 ua
xcramp1 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp2 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp3 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp4 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp5 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp6 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp7 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp8 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp9 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp10 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp11 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp12 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp13 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp14 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit
xcramp15 out vss sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ unit

* reset switch
xreset out reset start vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long enough to keep off-state leakage out of the ramp

.ends ramp
