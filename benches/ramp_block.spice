ramp block bench: ramp released from reset, and mirror output resistance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/preamp.spice
.include ../spice/ramp.spice
.include ../spice/pedestal.spice
.include ../spice/comparator.spice

.param vdd=1.8 vref=1.2 slow=0
.csparam slow={slow}

* supplies
vsupply vdd 0 {vdd}
vref_source vref_ideal 0 {vref}
rvref vref_ideal vref 200

* preamp inputs near the bridge midpoint
* A 10 mV input puts the comparator flip 100 mV above the pedestal, beyond the
* latest crossing, so its kickback stays out of the line fit. The slow ramp gives the
* comparator time to respond within 5 mV of its balance, so in slow mode the input is
* 20 mV and the balance lies 105 mV beyond the fine window.
vin_p source_p 0 {vdd/2+10m+10m*slow}
rin_p source_p in_p 2.5k
vin_n source_n 0 {vdd/2}
rin_n source_n in_n 2.5k

* reset released at 16 us
* The dc value keeps the switch open in the dc sweep, the transient starts in reset.
vreset reset_source 0 dc 0 pwl(0 {vdd} 16u {vdd} 16.002u 0)
rreset reset_source reset 1k

* slow high divides the ramp current by 4
vslow slow_source 0 {slow*vdd}
rslow slow_source slow 1k

* slope core, wired as in slope_core
xbias vdd 0 vset ipre icmp iramp_bias bias
viramp iramp iramp_bias 0
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xdivider vref 0 vset reset_level pedestal pedestal
xramp vdd 0 iramp reset reset_level ramp slow ramp
xcomparator vdd 0 out_p out_n ramp pedestal icmp comp comparator

* estimated wire loads
cw_ipre ipre 0 20f
cw_icmp icmp 0 20f
cw_iramp iramp 0 20f
cw_vset vset 0 20f
cw_ramp ramp 0 20f

* forcing source for the output resistance
* rforce is open during the transient and set to 1 ohm for the dc sweep.
vforce force 0 0.9
rforce ramp force 1e15

.control
set num_threads=1
save v(ramp) v(reset_level) v(pedestal) v(vdd) i(viramp)

* one step, 1536 or 6144 count clocks after the release
let count_end = 16u + 96u*(1 + 3*slow)
let tstop = count_end + 1u
tran 20n $&tstop 0 50n

* line from release to the latest crossing
meas tran reset_v find v(reset_level) at=15.9u
meas tran pedestal_v find v(pedestal) at=15.9u
let late = pedestal_v + 70m + 25m*slow
meas tran v_start find v(ramp) at=17u
meas tran t_late when v(ramp)=$&late rise=1
meas tran end_level_v find v(ramp) at=$&count_end
meas tran supply_v find v(vdd) at=1u
meas tran iramp_in avg i(viramp) from=17u to=$&t_late
let slope = (late - v_start)/(t_late - 17u)
let line_error = abs(v(ramp) - v_start - slope*(time - 17u))
meas tran error_max max line_error from=17u to=$&t_late
let slope_mv_per_us = slope*1e-3
let line_error_mv = error_max*1e3
let start_offset_mv = (v_start - slope*1u - reset_v)*1e3
print slope_mv_per_us end_level_v line_error_mv start_offset_mv

* slope at both ends of the fine decision window, 20 mV at each end
let window_low = pedestal_v - 80m
let window_low_top = window_low + 20m
let window_high = pedestal_v + 95m
let window_high_bottom = window_high - 20m
meas tran t_window_low when v(ramp)=$&window_low rise=1
meas tran t_window_low_top when v(ramp)=$&window_low_top rise=1
meas tran t_window_high_bottom when v(ramp)=$&window_high_bottom rise=1
meas tran t_window_high when v(ramp)=$&window_high rise=1
let window_change = (t_window_low_top - t_window_low)/(t_window_high - t_window_high_bottom) - 1
let slope_change_pct = window_change*100
print slope_change_pct
set window_low = "$&window_low"
set window_high = "$&window_high"
set reset_level = "$&reset_v"
set latest = "$&late"
set supply = "$&supply_v"
set iramp_in = "$&iramp_in"
destroy all

* output resistance, reset open
alter rforce = 1
save i(vforce) v(xramp.filt)
dc vforce 0.5 $supply 5m
let iout = i(vforce)
let rout = -1/deriv(iout)
meas dc iout_late find iout at=$latest
meas dc rout_min min rout from=$reset_level to=$latest
meas dc filt_v find v(xramp.filt) at=$latest
meas dc iout_window_low find iout at=$window_low
meas dc iout_window_high find iout at=$window_high
let current_change_pct = (iout_window_high/iout_window_low - 1)*100
let iout_na = iout_late*1e9
let rout_mohm = rout_min*1e-6
let mirror_ratio = $iramp_in/iout_late
print iout_na rout_mohm mirror_ratio filt_v current_change_pct
.endc
.end
