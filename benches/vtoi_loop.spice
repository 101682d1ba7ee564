v-to-i loop gain of the bias, loop broken at the sense input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/preamp.spice
.include ../spice/slope_core.spice
.include ../spice/ramp.spice
.include ../spice/pedestal.spice
.include ../spice/comparator.spice

.param vdd=1.8 vref=1.2

* supplies
vsupply vdd 0 {vdd}
vref_source vref_ideal 0 {vref}
rvref vref_ideal vref 200

* preamp inputs at the bridge midpoint through its 2.5 kohm, ramp held in reset
vin_p source_p 0 {vdd/2}
rin_p source_p in_p 2.5k
vin_n source_n 0 {vdd/2}
rin_n source_n in_n 2.5k
vreset reset_source 0 {vdd}
rreset reset_source reset 1k

* bias with its loop opened
* The two halves of the bias cell are placed here as the cell places them, except that the
* sense input reaches vr only through the inductor, so the loop is closed at dc alone.
xbias_core vdd 0 ipre icmp pg bias_core
xbias_vtoi vdd 0 pg vset sense vr iramp bias_vtoi
lbreak vr sense 1g
cinject sense inject 1
vtest inject 0 dc 0 ac 1

* real loads
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xcore vdd 0 vref out_p out_n iramp icmp reset vset comp 0 slope_core

* estimated wire loads
cw_ipre ipre 0 20f
cw_icmp icmp 0 20f
cw_iramp iramp 0 20f
cw_vset vset 0 20f

* The sense gate (about 50 fF) no longer loads vr once the loop is open, so its load is put back here.
csense_replica vr 0 50f

.control
set num_threads=1
save vr sense vset

* loop must be in regulation
op
let vr_error_mv = abs(v(vr) - v(vset))*1e3
set regulating = 1
if vr_error_mv > 10
  echo v-to-i loop out of regulation at its operating point
  set regulating = 0
end
print vr_error_mv

ac dec 50 1 1g

* loop gain and unwrapped phase
let loop_gain = -v(vr)/v(sense)
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain)*180/pi
let phase_deg = phase_deg - 360*floor(phase_deg[0]/360 + 0.5)
let freq = real(frequency)

* every falling unity crossing, worst margin kept
let points = length(gain_db)
let phase_margin_deg = 999
let unity_gain_hz = 0
let crossings = 0
let i = 1
while i < points
  let k = i - 1
  if gain_db[k] >= 0
    if gain_db[i] < 0
      let fraction = gain_db[k]/(gain_db[k] - gain_db[i])
      let margin = 180 + phase_deg[k] + fraction*(phase_deg[i] - phase_deg[k])
      let crossing_hz = exp(ln(freq[k]) + fraction*(ln(freq[i]) - ln(freq[k])))
      if margin < phase_margin_deg
        let phase_margin_deg = margin
        let unity_gain_hz = crossing_hz
      end
      let crossings = crossings + 1
    end
  end
  let i = i + 1
end

* A loop without a crossing in the sweep is reported as failed, never as a zero margin.
if crossings = 0 | $regulating = 0
  echo no unity-gain crossing between 1 Hz and 1 GHz or no regulation
  let phase_margin_deg = -999
  let unity_gain_hz = -1
end

let dc_gain_db = gain_db[0]
print dc_gain_db crossings unity_gain_hz phase_margin_deg
* CPU seconds of this run, for the README's table
shell $ROOT/benches/cpu_seconds.sh
.endc
.end
