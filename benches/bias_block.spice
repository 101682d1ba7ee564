bias block bench: bias loaded by the preamp and the slope core
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/preamp.spice
.include ../spice/slope_core.spice
.include ../spice/ramp.spice
.include ../spice/pedestal.spice
.include ../spice/comparator.spice

.param vdd=1.8 vref=1.2

* supplies
* The bias has its own supply ammeter.
vsupply vdd 0 {vdd}
vbias_meter vdd vdd_bias 0
vref_source vref_ideal 0 {vref}
rvref vref_ideal vref 200

* preamp inputs at the bridge midpoint through its 2.5 kohm, ramp held in reset
vin_p source_p 0 {vdd/2}
rin_p source_p in_p 2.5k
vin_n source_n 0 {vdd/2}
rin_n source_n in_n 2.5k
vreset reset_source 0 {vdd}
rreset reset_source reset 1k

* device under test and its loads
xbias vdd_bias 0 vset ipre_bias icmp_bias iramp_bias bias
vipre ipre_bias ipre 0
vicmp icmp_bias icmp 0
viramp iramp iramp_bias 0
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xcore vdd 0 vref out_p out_n iramp icmp reset vset comp 0 slope_core

* estimated wire loads
cw_ipre ipre 0 20f
cw_icmp icmp 0 20f
cw_iramp iramp 0 20f
cw_vset vset 0 20f

.control
set num_threads=1
save vset ipre icmp iramp i(vipre) i(vicmp) i(viramp) i(vbias_meter)
tran 20n 40u

* averages over the last 10 us
meas tran ipre_avg avg i(vipre) from=30u to=40u
meas tran icmp_avg avg i(vicmp) from=30u to=40u
meas tran iramp_avg avg i(viramp) from=30u to=40u
meas tran ibias_avg avg i(vbias_meter) from=30u to=40u
meas tran vset_avg avg v(vset) from=30u to=40u
meas tran vipre_avg avg v(ipre) from=30u to=40u
meas tran vicmp_avg avg v(icmp) from=30u to=40u
meas tran viramp_avg avg v(iramp) from=30u to=40u

let ipre_ua = ipre_avg*1e6
let icmp_ua = icmp_avg*1e6
let iramp_ua = iramp_avg*1e6
let vset = vset_avg
let bias_supply_ua = ibias_avg*1e6
let own_ua = bias_supply_ua - ipre_ua - icmp_ua
let ipre_node = vipre_avg
let icmp_node = vicmp_avg
let iramp_node = viramp_avg
print ipre_ua icmp_ua iramp_ua vset bias_supply_ua own_ua ipre_node icmp_node iramp_node
.endc
.end
