noise of mux, preamp, comparator first stage and ramp mirror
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

* ramp node held at the crossing
* The ideal source holds the comparator's ramp input at balance and sinks the mirror current.
* hsense turns that current into a voltage for .noise, one volt per ampere.
vhold hold 0 0.84
vramp_meter ramp hold 0
hsense sense 0 vramp_meter 1

* device under test
xbias vdd 0 vset ipre icmp iramp bias
xmux vdd 0 bridge_p bridge_n in_p in_n zero input_mux
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xdivider vref 0 vset reset_level pedestal pedestal
xramp vdd 0 iramp reset reset_level ramp ramp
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out_p) v(out_n) v(xcomp.y) v(xcomp.stage2) v(sense)

foreach state 0 1
  if $state = 0
    set label = zero_low
  else
    set label = zero_high
    alter vzero dc = $vdd_level
  end

  * balance of the comparator
  dc vhold 0.74 0.94 0.5m
  let half = v(vdd)[0]/2
  let level = v(vdd)[0]
  set vdd_level = $&level
  meas dc coarse when v(xcomp.stage2)=$&half cross=1
  let low = coarse - 1m
  let top = coarse + 1m
  dc vhold $&low $&top 2u
  let half = v(vdd)[0]/2
  meas dc balance when v(xcomp.stage2)=$&half cross=1
  set balance = $&balance
  echo "balance_$label = $balance"
  alter vhold dc = $balance

  * step 2 gains at 1 Hz
  if $state = 0
    ac lin 1 1 1
    let preamp_gain = mag(v(out_p) - v(out_n))
    let step2_gain = mag(v(xcomp.y))
    set step2 = $&step2_gain
    print preamp_gain step2_gain
    wrdata gains.dat preamp_gain step2_gain
  end

  * first stage output referred to the bridge
  noise v(xcomp.y) vsig dec 40 1 100meg
  setplot previous
  let density = onoise_spectrum/$step2
  wrdata noise_$label.dat density

  * ramp mirror current into the held node
  if $state = 0
    noise v(sense) vsig dec 40 1 100meg
    setplot previous
    let density = onoise_spectrum
    wrdata ramp_current.dat density
  end
end
.endc
.end
