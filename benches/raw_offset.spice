raw offset of mux, preamp and comparator
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/input_mux.spice
.include ../spice/preamp.spice
.include ../spice/bias.spice
.include ../spice/ramp.spice
.include ../spice/pedestal.spice
.include ../spice/comparator.spice
.param vdd=1.8 vref=1.2

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 200

* bridge, balanced, input in series with one output
rtop_p vdd arm_p 5k
rbot_p arm_p 0 5k
rtop_n vdd bridge_n 5k
rbot_n bridge_n 0 5k
vin bridge_p arm_p 0

* step 2, ramp held in reset
vzero zero_source 0 0
rzero zero_source zero 1k
vreset reset_source 0 {vdd}
rreset reset_source reset 1k

* bias with meters on the preamp and comparator currents
xbias vdd 0 vset ipre_bias icmp_bias iramp bias
vipre ipre_bias ipre 0
vicmp icmp_bias icmp 0

* device under test
* The ramp only loads the bias here. The comparator's ramp input sits on the pedestal tap.
xmux vdd 0 bridge_p bridge_n in_p in_n zero input_mux
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xdivider vref 0 vset reset_level pedestal pedestal
xramp vdd 0 iramp reset reset_level ramp ramp
xcomp vdd 0 out_p out_n pedestal pedestal icmp comp comparator

.control
set num_threads=1
save v(comp) v(vdd) i(vipre) i(vicmp)

* coarse sweep
dc vin -20m 20m 0.5m
let half = v(vdd)[0]/2
let points = length(v(comp))
let high = v(comp) gt half
let flips = mean(abs(high[1,points-1] - high[0,points-2]))*(points-1)
let ipre_ua = vecmin(i(vipre))*1e6
let icmp_ua = vecmin(i(vicmp))*1e6
print flips ipre_ua icmp_ua
* A stale or missing crossing must not reach offset_mv, so the run stops before any figure is printed.
if ipre_ua < 1
  echo "error: preamp bias below 1 uA, bias did not start"
  quit 1
end
if icmp_ua < 1
  echo "error: comparator bias below 1 uA, bias did not start"
  quit 1
end
if flips <> 1
  echo "error: comparator flipped $&flips times over +-20 mV, expected once"
  quit 1
end
meas dc coarse when v(comp)=$&half cross=1
let low = coarse - 0.6m
let top = coarse + 0.6m

* middle and fine sweeps
* Each point costs a full operating point, so the window narrows before the step does.
foreach step 50u 2u
  dc vin $&low $&top $step
  let half = v(vdd)[0]/2
  let points = length(v(comp))
  let high = v(comp) gt half
  let flips = mean(abs(high[1,points-1] - high[0,points-2]))*(points-1)
  if flips <> 1
    echo "error: comparator flipped $&flips times in the sweep of $step steps, expected once"
    quit 1
  end
  meas dc crossing when v(comp)=$&half cross=1
  let low = crossing - 60u
  let top = crossing + 60u
end
let fine = crossing
let offset_mv = fine*1e3
print offset_mv
.endc
.end
