preamp gain bench: differential DC gain and output common mode around 0 mV
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/input_mux.spice
.include ../spice/preamp.spice
.include ../spice/bias.spice
.include ../spice/slope_core.spice
.include ../spice/ramp.spice
.include ../spice/pedestal.spice
.include ../spice/comparator.spice
.param vdd=1.8 vref=1.2

* supply and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 200

* bridge, input in series with one arm
rtop_p vdd arm_p 5k
rbottom_p arm_p 0 5k
rtop_n vdd bridge_n 5k
rbottom_n bridge_n 0 5k
vin bridge_p arm_p 0

* step 2, ramp held in reset
vzero zero_source 0 0
rzero zero_source zero 1k
vreset reset_source 0 {vdd}
rreset reset_source reset 1k

* bias from the divider's vset, with a meter on the preamp current
xbias vdd 0 vset ipre_bias icmp iramp bias
vipre ipre_bias ipre 0

* device under test between the mux and the core's comparator
xmux vdd 0 bridge_p bridge_n in_p in_n zero 0 input_mux
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xcore vdd 0 vref out_p out_n iramp icmp reset vset comp 0 slope_core

.control
set num_threads=1
save v(vdd) v(bridge_p) v(bridge_n) v(out_p) v(out_n) i(vipre)

* levels at 0 mV
op
let ipre_ua = i(vipre)*1e6
let out_cm = (v(out_p) + v(out_n))/2
let headroom = v(vdd) - out_cm
if ipre_ua < 1
  echo "error: preamp bias below 1 uA, bias did not start"
  quit 1
end
if out_cm < 0.3
  echo "error: output common mode below 0.3 V"
  quit 1
end
if headroom < 0.1
  echo "error: output common mode within 0.1 V of vdd, loads carry no current"
  quit 1
end
set out_cm = $&out_cm

* gain from +1 mV and -1 mV at the bridge
alter vin dc = 1m
op
let high_in = v(bridge_p) - v(bridge_n)
let high_out = v(out_p) - v(out_n)
if v(out_p) < 0.3
  echo "error: out_p below 0.3 V at +1 mV"
  quit 1
end
if v(out_n) < 0.3
  echo "error: out_n below 0.3 V at +1 mV"
  quit 1
end
set high_in = $&high_in
set high_out = $&high_out
alter vin dc = -1m
op
let low_in = v(bridge_p) - v(bridge_n)
let low_out = v(out_p) - v(out_n)
if v(out_p) < 0.3
  echo "error: out_p below 0.3 V at -1 mV"
  quit 1
end
if v(out_n) < 0.3
  echo "error: out_n below 0.3 V at -1 mV"
  quit 1
end
let span_in = $high_in - low_in
if span_in < 1.9m
  echo "error: bridge input span below 1.9 mV"
  quit 1
end
if span_in > 2.1m
  echo "error: bridge input span above 2.1 mV"
  quit 1
end
let gain = ($high_out - low_out)/span_in
let out_cm = $out_cm
print gain out_cm
* CPU seconds of this run, for the README's table
shell $ROOT/benches/cpu_seconds.sh
.endc
.end
