bias start-up on a supply ramp, loaded by the preamp and the slope core
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/preamp.spice
.include ../spice/slope_core.spice
.include ../spice/ramp.spice
.include ../spice/pedestal.spice
.include ../spice/comparator.spice

.param vdd=1.8 vref=1.2
.param supply_rise_us=1
.csparam rise_us={supply_rise_us}

* supplies ramp from zero
* The reference rises with the supply, as an on-chip reference would.
vsupply vdd 0 pwl(0 0 {supply_rise_us*1u} {vdd})
vref_source vref_ideal 0 pwl(0 0 {supply_rise_us*1u} {vref})
rvref vref_ideal vref 200

* bridge midpoints and the reset driver follow the supply
rbridge_p_top vdd in_p 5k
rbridge_p_bottom in_p 0 5k
rbridge_n_top vdd in_n 5k
rbridge_n_bottom in_n 0 5k
rreset vdd reset 1k

* device under test and its loads
xbias vdd 0 vset ipre_bias icmp_bias iramp_bias bias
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
save i(vipre) i(viramp)

* 100 us after the ramp, final values from the last 10 us
* A 0.5 us step limit is enough because the settling time is interpolated between samples.
let ramp_end = rise_us*1e-6
let tstop = ramp_end + 100e-6
let final_from = tstop - 10e-6
tran 0.5u $&tstop 0 0.5u

meas tran ipre_final avg i(vipre) from=$&final_from to=$&tstop
meas tran iramp_final avg i(viramp) from=$&final_from to=$&tstop
let ipre_ua = ipre_final*1e6
let iramp_ua = iramp_final*1e6

* worst relative error of the two currents
let error_pre = abs(i(vipre)/ipre_final - 1)
let error_ramp = abs(i(viramp)/iramp_final - 1)
let error = (error_pre + error_ramp + abs(error_pre - error_ramp))/2

* last sample outside 10%, searched from the end
let points = length(error)
let k = points - 1
while k > 0
  if error[k] > 0.1
    break
  end
  let k = k - 1
end

* A bias stuck at zero current, or one still out of band at the end, is reported as failed.
if ipre_ua < 1 | iramp_ua < 0.5 | k = points - 1
  echo bias not running at the end of the run
  let start_us = 9999
else
  let j = k + 1
  let fraction = (error[k] - 0.1)/(error[k] - error[j])
  let settled = time[k] + fraction*(time[j] - time[k])
  let start_us = (settled - ramp_end)*1e6
  if start_us < 0
    let start_us = 0
  end
end

let supply_rise_us = rise_us
print supply_rise_us ipre_ua iramp_ua start_us
* CPU seconds of this run, for the README's table
shell $ROOT/benches/cpu_seconds.sh
.endc
.end
