* ramp generator

.subckt ramp vdd vss iramp reset start out slow

* mirror input, five units in parallel
xin0 drain_in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit, long for strong inversion
xin1 drain_in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xin2 drain_in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xin3 drain_in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xin4 drain_in gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xcasin gate iramp drain_in vdd sky130_fd_pr__pfet_01v8_lvt w=10.5 l=1 ad=3.05 as=3.05 pd=21.6 ps=21.6 $ 25 times the former single output cascode, which keeps the input where it was
xrcas gate iramp vss sky130_fd_pr__res_high_po_0p35 l=150 $ sets the cascode gate below the mirror gate

* gate filter
* The input branch carries the bias's V-to-I noise at full scale, so the output gate is filtered near 1.3 kHz, below the 2 to 15 kHz band that the ramp window and the difference pass.
* The filter capacitor returns to vdd and holds the output off while the supply comes up, so after power-up
* the two steps match within 0.5 LSB only from the conversion that ends 1.92 ms after the supply ramp starts, at ss.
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

* mirror output, four branches of 1:100
* Each branch is a stack of twenty units with a cascode of its own. Four cascodes sharing one
* stack would let the ramp's voltage move branch 0's share in slow mode, because their early
* voltage is only a few volts. Each unit has its own well with the body on its source, so the
* stack has no body effect.

* branch 0
xout0_0 stack0_1 filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit, 7% longer than the input unit because a stack of twenty runs 7% strong
xout0_1 stack0_2 filt stack0_1 stack0_1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_2 stack0_3 filt stack0_2 stack0_2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_3 stack0_4 filt stack0_3 stack0_3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_4 stack0_5 filt stack0_4 stack0_4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_5 stack0_6 filt stack0_5 stack0_5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_6 stack0_7 filt stack0_6 stack0_6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_7 stack0_8 filt stack0_7 stack0_7 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_8 stack0_9 filt stack0_8 stack0_8 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_9 stack0_10 filt stack0_9 stack0_9 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_10 stack0_11 filt stack0_10 stack0_10 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_11 stack0_12 filt stack0_11 stack0_11 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_12 stack0_13 filt stack0_12 stack0_12 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_13 stack0_14 filt stack0_13 stack0_13 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_14 stack0_15 filt stack0_14 stack0_14 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_15 stack0_16 filt stack0_15 stack0_15 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_16 stack0_17 filt stack0_16 stack0_16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_17 stack0_18 filt stack0_17 stack0_17 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_18 stack0_19 filt stack0_18 stack0_18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout0_19 drain0 filt stack0_19 stack0_19 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xcasout0 branch0 iramp drain0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l = 2 gave the highest output resistance at ss of l = 1 to 8

* branch 1
xout1_0 stack1_1 filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit, 7% longer than the input unit because a stack of twenty runs 7% strong
xout1_1 stack1_2 filt stack1_1 stack1_1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_2 stack1_3 filt stack1_2 stack1_2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_3 stack1_4 filt stack1_3 stack1_3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_4 stack1_5 filt stack1_4 stack1_4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_5 stack1_6 filt stack1_5 stack1_5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_6 stack1_7 filt stack1_6 stack1_6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_7 stack1_8 filt stack1_7 stack1_7 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_8 stack1_9 filt stack1_8 stack1_8 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_9 stack1_10 filt stack1_9 stack1_9 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_10 stack1_11 filt stack1_10 stack1_10 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_11 stack1_12 filt stack1_11 stack1_11 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_12 stack1_13 filt stack1_12 stack1_12 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_13 stack1_14 filt stack1_13 stack1_13 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_14 stack1_15 filt stack1_14 stack1_14 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_15 stack1_16 filt stack1_15 stack1_15 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_16 stack1_17 filt stack1_16 stack1_16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_17 stack1_18 filt stack1_17 stack1_17 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_18 stack1_19 filt stack1_18 stack1_18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout1_19 drain1 filt stack1_19 stack1_19 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xcasout1 branch1 iramp drain1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode

* branch 2
xout2_0 stack2_1 filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit, 7% longer than the input unit because a stack of twenty runs 7% strong
xout2_1 stack2_2 filt stack2_1 stack2_1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_2 stack2_3 filt stack2_2 stack2_2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_3 stack2_4 filt stack2_3 stack2_3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_4 stack2_5 filt stack2_4 stack2_4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_5 stack2_6 filt stack2_5 stack2_5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_6 stack2_7 filt stack2_6 stack2_6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_7 stack2_8 filt stack2_7 stack2_7 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_8 stack2_9 filt stack2_8 stack2_8 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_9 stack2_10 filt stack2_9 stack2_9 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_10 stack2_11 filt stack2_10 stack2_10 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_11 stack2_12 filt stack2_11 stack2_11 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_12 stack2_13 filt stack2_12 stack2_12 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_13 stack2_14 filt stack2_13 stack2_13 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_14 stack2_15 filt stack2_14 stack2_14 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_15 stack2_16 filt stack2_15 stack2_15 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_16 stack2_17 filt stack2_16 stack2_16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_17 stack2_18 filt stack2_17 stack2_17 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_18 stack2_19 filt stack2_18 stack2_18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout2_19 drain2 filt stack2_19 stack2_19 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xcasout2 branch2 iramp drain2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode

* branch 3
xout3_0 stack3_1 filt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit, 7% longer than the input unit because a stack of twenty runs 7% strong
xout3_1 stack3_2 filt stack3_1 stack3_1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_2 stack3_3 filt stack3_2 stack3_2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_3 stack3_4 filt stack3_3 stack3_3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_4 stack3_5 filt stack3_4 stack3_4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_5 stack3_6 filt stack3_5 stack3_5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_6 stack3_7 filt stack3_6 stack3_6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_7 stack3_8 filt stack3_7 stack3_7 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_8 stack3_9 filt stack3_8 stack3_8 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_9 stack3_10 filt stack3_9 stack3_9 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_10 stack3_11 filt stack3_10 stack3_10 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_11 stack3_12 filt stack3_11 stack3_11 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_12 stack3_13 filt stack3_12 stack3_12 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_13 stack3_14 filt stack3_13 stack3_13 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_14 stack3_15 filt stack3_14 stack3_14 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_15 stack3_16 filt stack3_15 stack3_15 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_16 stack3_17 filt stack3_16 stack3_16 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_17 stack3_18 filt stack3_17 stack3_17 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_18 stack3_19 filt stack3_18 stack3_18 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xout3_19 drain3 filt stack3_19 stack3_19 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ mirror unit
xcasout3 branch3 iramp drain3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode

* steering
* Every branch sees the same two switches. Branch 0 always drives the ramp, the others go to vss
* while slow is high. The pfets pass the ramp's 0.72 to 1.33 V with the gate at 0 V and are held
* off with the gate at vdd, so the off switches put no leakage into the ramp node.
xsteer0 out vss branch0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch unit, minimum width
xdump0 vss vdd branch0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch unit
xsteer1 out slow branch1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch unit
xdump1 vss fast branch1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch unit
xsteer2 out slow branch2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch unit
xdump2 vss fast branch2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch unit
xsteer3 out slow branch3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch unit
xdump3 vss fast branch3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch unit
xinvp fast slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small inverter, it drives three gates
xinvn fast slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small inverter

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
