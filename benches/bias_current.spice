bias currents after a supply ramp, loaded by the preamp and the slope core
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/preamp.spice
.include ../spice/slope_core.spice
.include ../spice/ramp.spice
.include ../spice/pedestal.spice
.include ../spice/comparator.spice

.param vdd=1.8 vref=1.2

* supplies ramp from zero in 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vref_source vref_ideal 0 pwl(0 0 1u {vref})
rvref vref_ideal vref 200

* bridge arms and the reset driver from the supply
rbridge_p_top vdd in_p 5k
rbridge_p_bottom in_p 0 5k
rbridge_n_top vdd in_n 5k
rbridge_n_bottom in_n 0 5k
rreset vdd reset 1k

* bias and its loads, each output through a meter
xbias vdd 0 vset ipre_bias icmp_bias iramp_bias bias
vipre ipre_bias ipre 0
vicmp icmp_bias icmp 0
viramp iramp iramp_bias 0
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xcore vdd 0 vref out_p out_n iramp icmp reset vset comp 0 slope_core

.control
set num_threads=1
save vset i(vipre) i(vicmp) i(viramp)
tran 20n 40u

* the last 5 us against the 5 us before
* A failed measure keeps its old value, so each starts negative and is checked below.
let iramp_late = -1
let iramp_early = -1
let ipre_avg = -1
let icmp_avg = -1
let vset_avg = -1
meas tran iramp_late avg i(viramp) from=35u to=40u
meas tran iramp_early avg i(viramp) from=30u to=35u
meas tran ipre_avg avg i(vipre) from=35u to=40u
meas tran icmp_avg avg i(vicmp) from=35u to=40u
meas tran vset_avg avg v(vset) from=35u to=40u

if iramp_late < -0.5 | iramp_early < -0.5 | ipre_avg < -0.5 | icmp_avg < -0.5 | vset_avg < -0.5
  echo error: a measure failed
  quit 1
end

* a bias that did not start, or has not settled, gives no figure
if ipre_avg < 1e-6 | icmp_avg < 1e-6 | iramp_late < 0.1e-6
  echo error: the bias did not start
  quit 1
end
let drift = abs(iramp_late/iramp_early - 1)
if drift > 1e-3
  echo error: iramp still moving by more than 0.1% at the end of the run
  quit 1
end

let iramp_na = iramp_late*1e9
let ipre_ua = ipre_avg*1e6
let icmp_ua = icmp_avg*1e6
let vset_v = vset_avg
print iramp_na ipre_ua icmp_ua vset_v
* CPU seconds of this run, for the README's table
shell $ROOT/benches/cpu_seconds.sh
.endc
.end
