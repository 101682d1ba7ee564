input mux on-resistance of the straight and cross paths at the bridge midpoint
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
vswap swap_source 0 0
rswap swap_source swap 1k
vreset reset_source 0 {vdd}
rreset reset_source reset 1k

* meters into the mux outputs
imeter_p 0 in_p dc 0
imeter_n 0 in_n dc 0

* device under test and the stages behind it
xmux vdd 0 bridge_p bridge_n in_p in_n zero swap input_mux
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xbias vdd 0 vset ipre icmp iramp bias
xdivider vref 0 vset reset_level pedestal pedestal
xramp vdd 0 iramp reset reset_level ramp 0 ramp
xcomp vdd 0 out_p out_n pedestal pedestal icmp comp comparator

.control
set num_threads=1
* A 2 mV step across a 1 kohm switch needs tighter convergence than the default reltol.
option reltol=1e-6 vntol=1e-9 abstol=1e-15
save v(vdd) v(zero) v(swap) v(bridge_p) v(bridge_n) v(in_p) v(in_n)

* supply level for the swap source
destroy all
let points = 0
op
let points = length(v(vdd))
if points <> 1
  echo "error: the operating point failed"
  quit 1
end
let supply = v(vdd)
set supply_level = $&supply

* swap low selects the straight path, swap high the cross path
foreach swap_level 0 $supply_level
  alter vswap dc = $swap_level
  set path = straight
  if $swap_level > 0
    set path = cross
  end

  * inputs in range
  * Each analysis starts from an empty set of plots, so a failed one leaves points at 0.
  destroy all
  let points = 0
  op
  let points = length(v(in_p))
  if points <> 1
    echo "error: the operating point failed on the $path path"
    quit 1
  end
  let supply = v(vdd)
  if v(zero) > 0.1
    echo "error: zero is not low"
    quit 1
  end
  if abs(v(swap) - $swap_level) > 0.1
    echo "error: swap is not at $swap_level V"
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

  * both outputs, +-1 uA each
  * imeter_p steps inside imeter_n, so points 3 and 5 hold imeter_n at zero and points 1 and 7 hold imeter_p at zero.
  destroy all
  let points = 0
  dc imeter_p -1u 1u 1u imeter_n -1u 1u 1u
  let points = length(v(in_p))
  if points <> 9
    echo "error: the meter sweep failed on the $path path"
    quit 1
  end
  let swapped = $swap_level gt 0
  let source_p = v(bridge_p) + swapped * (v(bridge_n) - v(bridge_p))
  let source_n = v(bridge_n) + swapped * (v(bridge_p) - v(bridge_n))
  let drop_p = v(in_p) - source_p
  let drop_n = v(in_n) - source_n
  let ron_p_ohm = (drop_p[5] - drop_p[3]) / 2u
  let ron_n_ohm = (drop_n[7] - drop_n[1]) / 2u
  if ron_p_ohm <= 0
    echo "error: in_p resistance of the $path path is not positive"
    quit 1
  end
  if ron_n_ohm <= 0
    echo "error: in_n resistance of the $path path is not positive"
    quit 1
  end

  * both resistances go to the const plot, which destroy leaves alone
  set sweep = $curplot
  setplot const
  if $swap_level > 0
    let ron_cross_p_ohm = {$sweep}.ron_p_ohm
    let ron_cross_n_ohm = {$sweep}.ron_n_ohm
  else
    let ron_straight_p_ohm = {$sweep}.ron_p_ohm
    let ron_straight_n_ohm = {$sweep}.ron_n_ohm
  end
end

* worse of each path and of all four
setplot const
let ron_straight_ohm = ron_straight_p_ohm
if ron_straight_n_ohm > ron_straight_ohm
  let ron_straight_ohm = ron_straight_n_ohm
end
let ron_cross_ohm = ron_cross_p_ohm
if ron_cross_n_ohm > ron_cross_ohm
  let ron_cross_ohm = ron_cross_n_ohm
end
let ron_ohm = ron_straight_ohm
if ron_cross_ohm > ron_ohm
  let ron_ohm = ron_cross_ohm
end
let ron_difference_ohm = abs(ron_straight_ohm - ron_cross_ohm)
print ron_ohm ron_straight_ohm ron_cross_ohm ron_difference_ohm
print ron_straight_p_ohm ron_straight_n_ohm ron_cross_p_ohm ron_cross_n_ohm
* CPU seconds of this run, for the README's table
shell $ROOT/benches/cpu_seconds.sh
.endc
.end
