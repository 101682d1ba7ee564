input mux charge kick at the fall of zero, swap low and swap high, balanced bridge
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

* step 1 ends at 200 ns with a 1 ns fall of zero, ramp held in reset
* zero and swap reach the mux through kit buffers, as in the converter
vzero zero_drive 0 pwl(0 {vdd} 200n {vdd} 201n 0)
vswap swap_drive 0 0
xbuf_zero zero_drive 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2
xbuf_swap swap_drive 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2
cw_zero zero 0 10f
cw_swap swap 0 10f
vreset reset_source 0 {vdd}
rreset reset_source reset 1k

* device under test and the stages behind it
xmux vdd 0 bridge_p bridge_n in_p in_n zero swap input_mux
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xbias vdd 0 vset ipre icmp iramp bias
xdivider vref 0 vset reset_level pedestal pedestal
xramp vdd 0 iramp reset reset_level ramp 0 ramp
xcomp vdd 0 out_p out_n pedestal pedestal icmp comp comparator

.control
set num_threads=1
* A kick of some tens of uV on inputs near 0.9 V needs tighter tolerances than the default reltol.
option reltol=1e-5 vntol=1e-8 abstol=1e-14
save v(vdd) v(zero) v(swap) v(in_p) v(in_n) v(xmux.cross_on) v(xmux.straight_on)

* supply level for the swap source
op
let supply = v(vdd)
set supply_level = $&supply
let half = supply / 2
set half_level = $&half

* swap low turns the cross switches off at the edge, swap high the straight switches
* The kick is taken over the 1 us after the edge and the settled level over its last 200 ns.
foreach swap_level 0 $supply_level
  alter vswap dc = $swap_level
  destroy all
  let points = 0
  tran 0.1n 1.2u 0 0.2n
  let points = length(time)
  if points < 1000
    echo "error: the transient failed at swap $swap_level V"
    quit 1
  end
  let diff_uv = (v(in_p) - v(in_n)) * 1e6
  let common_mv = (v(in_p) + v(in_n)) / 2 * 1e3
  meas tran before_uv avg diff_uv from=150n to=200n
  meas tran common_before_mv avg common_mv from=150n to=200n
  meas tran high_uv max diff_uv from=200n to=1.2u
  meas tran low_uv min diff_uv from=200n to=1.2u
  meas tran common_high_mv max common_mv from=200n to=1.2u
  meas tran common_low_mv min common_mv from=200n to=1.2u
  meas tran area_uv_ns integ diff_uv from=200n to=1.2u
  meas tran settled_uv avg diff_uv from=1.0u to=1.2u
  let peak_uv = high_uv - before_uv
  if abs(low_uv - before_uv) > abs(peak_uv)
    let peak_uv = low_uv - before_uv
  end
  let common_peak_mv = common_high_mv - common_before_mv
  if abs(common_low_mv - common_before_mv) > abs(common_peak_mv)
    let common_peak_mv = common_low_mv - common_before_mv
  end
  let integral_uv_ns = area_uv_ns * 1e9
  let swapped = $swap_level gt 0
  if swapped
    meas tran gate_off when v(xmux.straight_on)=$half_level fall=1
  else
    meas tran gate_off when v(xmux.cross_on)=$half_level fall=1
  end
  meas tran zero_fall when v(zero)=$half_level fall=1
  let gate_delay_ns = (gate_off - zero_fall) * 1e9
  if swapped
    let settled_swap_high_uv = settled_uv
    let peak_swap_high_uv = peak_uv
    let integral_swap_high_uv_ns = integral_uv_ns
    let common_peak_swap_high_mv = common_peak_mv
    let gate_delay_swap_high_ns = gate_delay_ns
    print settled_swap_high_uv peak_swap_high_uv integral_swap_high_uv_ns common_peak_swap_high_mv gate_delay_swap_high_ns
  else
    let settled_swap_low_uv = settled_uv
    let peak_swap_low_uv = peak_uv
    let integral_swap_low_uv_ns = integral_uv_ns
    let common_peak_swap_low_mv = common_peak_mv
    let gate_delay_swap_low_ns = gate_delay_ns
    print settled_swap_low_uv peak_swap_low_uv integral_swap_low_uv_ns common_peak_swap_low_mv gate_delay_swap_low_ns
  end
end
.endc
.end
