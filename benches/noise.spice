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

* ramp held at the crossing
* Two noiseless sources hold the comparator's ramp input and the mirror output at the same level, so
* the mirror current is read without the comparator's gate current. hsense turns it into one volt per ampere.
vhold ramp 0 0.96
vload load 0 0.96
vramp_meter mirror load 0
hsense sense 0 vramp_meter 1

* device under test
xbias vdd 0 vset ipre icmp iramp bias
xmux vdd 0 bridge_p bridge_n in_p in_n zero input_mux
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xdivider vref 0 vset reset_level pedestal pedestal
xramp vdd 0 iramp reset reset_level mirror ramp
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

  * balance of the comparator, in three sweeps of 2 mV, 50 uV and 2 uV steps
  * Each point of a sweep costs a full operating point, so the window narrows before the step does.
  * A failed meas keeps the value it had, so each one starts from a sentinel that stops the run.
  op
  let low = v(pedestal) - 0.1
  let top = v(pedestal) + 0.1
  dc vhold $&low $&top 2m
  let half = v(vdd)[0]/2
  let level = v(vdd)[0]
  set vdd_level = $&level
  let coarse = -1
  meas dc coarse when v(xcomp.stage2)=$&half cross=1
  if coarse < 0
    echo "error: comparator does not balance within 100 mV of the pedestal tap, $label"
    quit 1
  end
  let low = coarse - 3m
  let top = coarse + 3m
  dc vhold $&low $&top 50u
  let half = v(vdd)[0]/2
  let middle = -1
  meas dc middle when v(xcomp.stage2)=$&half cross=1
  if middle < 0
    echo "error: balance search at 50 uV failed, $label"
    quit 1
  end
  let low = middle - 100u
  let top = middle + 100u
  dc vhold $&low $&top 2u
  let half = v(vdd)[0]/2
  let balance = -1
  meas dc balance when v(xcomp.stage2)=$&half cross=1
  if balance < 0
    echo "error: fine balance search failed, $label"
    quit 1
  end
  set balance = $&balance
  echo "balance_$label = $balance"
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
    noise v(sense) vsig dec 40 1 100meg
    setplot previous
    let density = onoise_spectrum
    wrdata ramp_current.dat density
  end
end
.endc
.end
