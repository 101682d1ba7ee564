* bidstep analog top level, cells supplied by the including deck

.subckt bidstep_analog vdd vss vref bridge_p bridge_n zero swap reset comp slow
xmux vdd vss bridge_p bridge_n in_p in_n zero swap input_mux
xpre vdd vss in_p in_n out_p out_n ipre preamp
xbias vdd vss vset ipre icmp iramp bias
xcore vdd vss vref out_p out_n iramp icmp reset vset comp slow slope_core

* estimated wire loads
* Each input pair runs about 100 um between blocks, so about 15 fF a net on metal 2.
cw_in_p in_p vss 15f
cw_in_n in_n vss 15f
cw_out_p out_p vss 15f
cw_out_n out_n vss 15f
cw_ipre ipre vss 20f
cw_icmp icmp vss 20f
cw_iramp iramp vss 20f
cw_vset vset vss 20f
cw_zero zero vss 10f
cw_swap swap vss 10f
cw_reset reset vss 10f
cw_slow slow vss 10f
cw_comp comp vss 10f
cw_bridge_p bridge_p vss 30f
cw_bridge_n bridge_n vss 30f
.ends
