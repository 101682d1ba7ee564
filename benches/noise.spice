noise of mux, preamp, comparator first stage and ramp mirror
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/input_mux.spice
.include ../spice/preamp.spice
.include ../spice/bias.spice
.include ../spice/ramp.spice
.include ../spice/pedestal.spice
.include ../spice/comparator.spice
.include ../spice/slope_core.spice
.param vdd=1.8 vref=1.2

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 200

* bridge
* The arms are noiseless because the figure is the converter's own noise, not the sensor's.
rtop_p vdd arm_p 5k noisy=0
rbot_p arm_p 0 5k noisy=0
rtop_n vdd bridge_n 5k noisy=0
rbot_n bridge_n 0 5k noisy=0
vsig bridge_p arm_p dc 0 ac 1

* logic levels
vzero zero_source 0 0
rzero zero_source zero 1k
vreset reset_source 0 0
rreset reset_source reset 1k

* ramp held at the crossing
* Two noiseless sources hold the comparator's ramp input and the mirror output at the same level, so
* the mirror current is read without the comparator's gate current. hsense turns it into one volt per ampere.
vhold ramp 0 0.96
vload load 0 0.96
vramp_meter mirror load 0
hsense sense 0 vramp_meter 1

* device under test
xbias vdd 0 vset ipre icmp iramp bias
xmux vdd 0 bridge_p bridge_n in_p in_n zero 0 input_mux
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xdivider vref 0 vset reset_level pedestal pedestal
vslow slow 0 0
xramp vdd 0 iramp reset reset_level mirror slow ramp
xcomp vdd 0 out_p out_n ramp pedestal icmp comp comparator

* estimated wire loads
cw_in_p in_p 0 15f
cw_in_n in_n 0 15f
cw_out_p out_p 0 15f
cw_out_n out_n 0 15f
cw_ipre ipre 0 20f
cw_icmp icmp 0 20f
cw_iramp iramp 0 20f
cw_vset vset 0 20f
cw_bridge_p bridge_p 0 30f
cw_bridge_n bridge_n 0 30f

* the extracted core's ramp, for the window and capacitance of the noise estimate
* A copy of the core with its own bias, preamp, bridge and reference, so that nothing of the
* held circuit above moves; its ramp is released from reset by a kit buffer at 16 us, as in a step.
vreference_w vref_w_source 0 {vref}
rreference_w vref_w_source vref_w 200
rtop_p_w vdd bridge_p_w 5k
rbot_p_w bridge_p_w 0 5k
rtop_n_w vdd bridge_n_w 5k
rbot_n_w bridge_n_w 0 5k
xbias_w vdd 0 vset_w ipre_w icmp_w iramp_w bias
xpre_w vdd 0 bridge_p_w bridge_n_w out_p_w out_n_w ipre_w preamp
vreset_w reset_w_source 0 pulse({vdd} 0 16u 2n 2n 1 2)
rreset_w reset_w_source reset_w_drive 50
xbuf_reset_w reset_w_drive 0 0 vdd vdd reset_w sky130_fd_sc_hd__buf_2
xcore vdd 0 vref_w out_p_w out_n_w iramp_w icmp_w reset_w vset_w comp_w 0 slope_core
cw_out_p_w out_p_w 0 15f
cw_out_n_w out_n_w 0 15f
cw_ipre_w ipre_w 0 20f
cw_icmp_w icmp_w 0 20f
cw_iramp_w iramp_w 0 20f
cw_vset_w vset_w 0 20f
cw_reset_w reset_w 0 10f
cw_comp_w comp_w 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the pedestal tap's level, where each balance search starts
op
let level = v(pedestal)
set pedestal_level = $&level
foreach state 0 1
  if $state = 0
    set label = zero_low
    set file = noise_zero_low.dat
  else
    set label = zero_high
    set file = noise_zero_high.dat
    alter vzero dc = $vdd_level
  end
  save v(vdd) v(pedestal) v(out_p) v(out_n) v(xcomp.y) v(xcomp.stage2) i(vramp_meter)

  * balance of the comparator, by bisection on the held ramp level
  * Each operating point after an alter starts from the one before, so a step costs a fraction
  * of a sweep point. Seventeen halvings of the 200 mV bracket leave 1.5 uV.
  alter vhold dc = $pedestal_level
  alter vload dc = $pedestal_level
  op
  let half = v(vdd)/2
  set half = $&half
  let level = v(vdd)
  set vdd_level = $&level
  let low = v(pedestal) - 0.1
  let top = v(pedestal) + 0.1
  set low = $&low
  set top = $&top
  alter vhold dc = $low
  op
  let low_high = v(xcomp.stage2) gt $half
  set low_high = $&low_high
  alter vhold dc = $top
  op
  let top_high = v(xcomp.stage2) gt $half
  if top_high = $low_high
    echo "error: comparator does not balance within 100 mV of the pedestal tap, $label"
    quit 1
  end
  repeat 17
    let middle = ($low + $top)/2
    set middle = $&middle
    alter vhold dc = $middle
    op
    let middle_high = v(xcomp.stage2) gt $half
    if middle_high = $low_high
      set low = $middle
    else
      set top = $middle
    end
  end
  let balance = ($low + $top)/2
  let bracket = ($top - $low)*1e6
  echo "bracket_uv_$label = $&bracket"
  set balance = $&balance
  echo "balance_$label = $balance"
  set balance_$label = $balance
  alter vhold dc = $balance
  alter vload dc = $balance

  * gains at 1 Hz
  ac lin 1 1 1
  let preamp_gain = mag(v(out_p) - v(out_n))
  let step2_gain = mag(v(xcomp.y))
  if $state = 0
    set step2 = $&step2_gain
    print preamp_gain step2_gain
    wrdata gains.dat preamp_gain step2_gain
  else
    let residual_gain = step2_gain/$step2
    print residual_gain
  end

  * first stage output referred to the bridge
  * A save list leaves .noise with no data, so it is dropped here.
  delete all
  noise v(xcomp.y) vsig dec 40 1 100meg
  setplot previous
  let density = onoise_spectrum/$step2
  wrdata $file density

  * ramp mirror current into the held node
  if $state = 0
    op
    let mirror_na = i(vramp_meter)*1e9
    print mirror_na
    set mirror = $&mirror_na
    noise v(sense) vsig dec 40 1 100meg
    setplot previous
    let density = onoise_spectrum
    wrdata ramp_current.dat density

    * the same in slow mode, for the fine mode's estimate
    alter vslow dc = $vdd_level
    op
    let mirror_slow_na = i(vramp_meter)*1e9
    print mirror_slow_na
    set mirror_slow = $&mirror_slow_na
    noise v(sense) vsig dec 40 1 100meg
    setplot previous
    let density = onoise_spectrum
    wrdata ramp_current_slow.dat density
    alter vslow dc = 0

    * the bridge's own noise, for the chop estimate, from a run with the arms noisy
    alter rtop_p noisy = 1
    alter rbot_p noisy = 1
    alter rtop_n noisy = 1
    alter rbot_n noisy = 1
    noise v(xcomp.y) vsig dec 40 1 100meg
    setplot previous
    let density = onoise_spectrum/$step2
    wrdata bridge_noisy.dat density
    alter rtop_p noisy = 0
    alter rbot_p noisy = 0
    alter rtop_n noisy = 0
    alter rbot_n noisy = 0
  end
end

* integration window and capacitance of the ramp, from the extracted core at this corner
* The window runs from the ramp's release to its crossing of the comparator's balance at zero
* input (found above with zero low), which is the count at zero input less the comparator's
* delay. The capacitance is the mirror current at the balance over the ramp's slope in the
* middle half of the window, so it holds the capacitor, the comparator's gate and the wiring.
* The current is the one read above in the held circuit, whose bias is the same extracted block
* and whose mirror is the core's ramp part as schematic; the extracted core's own mirror output
* has no meter.
save v(vdd) v(reset_w) v(xcore.ramp)
tran 20n 113u
meas tran supply_w avg v(vdd) from=1u to=2u
let half = supply_w / 2
meas tran release_w when v(reset_w)=$&half fall=1
meas tran crossing_w when v(xcore.ramp)=$balance_zero_low rise=1 td=$&release_w
let window = crossing_w - release_w
let early = release_w + window/4
let late = release_w + 3*window/4
meas tran ramp_early find v(xcore.ramp) at=$&early
meas tran ramp_late find v(xcore.ramp) at=$&late
let window_us = window*1e6
let ramp_capacitance_pf = $mirror*1e-9 * (late - early) / (ramp_late - ramp_early) * 1e12

* fine mode's window, the same rise at the slow mirror's current
* It is scaled by the two currents read above, in place of a transient four times as long,
* which would take about a CPU minute more at each corner.
let window_fine_us = window_us * $mirror / $mirror_slow
print window_us ramp_capacitance_pf window_fine_us
* CPU seconds of this run, for the README's table
shell $ROOT/benches/cpu_seconds.sh
.endc
.end
