input mux on-resistance of the straight switches at the bridge midpoint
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

* balanced bridge
rtop_p vdd bridge_p 5k
rbottom_p bridge_p 0 5k
rtop_n vdd bridge_n 5k
rbottom_n bridge_n 0 5k

* step 2, ramp held in reset
vzero zero_source 0 0
rzero zero_source zero 1k
vreset reset_source 0 {vdd}
rreset reset_source reset 1k

* meters into the mux outputs
imeter_p 0 in_p dc 0
imeter_n 0 in_n dc 0

* device under test and the stages behind it
xmux vdd 0 bridge_p bridge_n in_p in_n zero input_mux
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xbias vdd 0 vset ipre icmp iramp bias
xdivider vref 0 vset reset_level pedestal pedestal
xramp vdd 0 iramp reset reset_level ramp ramp
xcomp vdd 0 out_p out_n pedestal pedestal icmp comp comparator

.control
set num_threads=1
* A 2 mV step across a 1 kohm switch needs tighter convergence than the default reltol.
option reltol=1e-6 vntol=1e-9 abstol=1e-15
save v(vdd) v(zero) v(bridge_p) v(bridge_n) v(in_p) v(in_n)

* inputs in range
* Each analysis starts from an empty set of plots, so a failed one leaves points at 0.
destroy all
let points = 0
op
let points = length(v(in_p))
if points <> 1
  echo "error: the operating point failed"
  quit 1
end
let supply = v(vdd)
if v(zero) > 0.1
  echo "error: zero is not low"
  quit 1
end
if abs(v(bridge_p) - supply/2) > 5m
  echo "error: bridge_p is not at the midpoint"
  quit 1
end
if abs(v(bridge_n) - supply/2) > 5m
  echo "error: bridge_n is not at the midpoint"
  quit 1
end

* both paths, +-1 uA each
* imeter_p steps inside imeter_n, so points 3 and 5 hold imeter_n at zero and points 1 and 7 hold imeter_p at zero.
destroy all
let points = 0
dc imeter_p -1u 1u 1u imeter_n -1u 1u 1u
let points = length(v(in_p))
if points <> 9
  echo "error: the meter sweep failed"
  quit 1
end
let drop_p = v(in_p) - v(bridge_p)
let drop_n = v(in_n) - v(bridge_n)
let ron_p_ohm = (drop_p[5] - drop_p[3]) / 2u
let ron_n_ohm = (drop_n[7] - drop_n[1]) / 2u

* worse path
if ron_p_ohm <= 0
  echo "error: in_p path resistance is not positive"
  quit 1
end
if ron_n_ohm <= 0
  echo "error: in_n path resistance is not positive"
  quit 1
end
let ron_ohm = ron_p_ohm
if ron_n_ohm > ron_p_ohm
  let ron_ohm = ron_n_ohm
end
let ron_difference_ohm = abs(ron_p_ohm - ron_n_ohm)
print ron_ohm ron_p_ohm ron_n_ohm ron_difference_ohm
* CPU seconds of this run, for the README's table
shell $ROOT/benches/cpu_seconds.sh
.endc
.end
