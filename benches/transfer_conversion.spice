bidstep conversion for the transfer bench, with each step's count from the flip times
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bidstep_top.spice
.include $ROOT/benches/converter_harness.spice
.model bidstep_logic d_cosim simulation="ivlng" sim_args=["$LOGIC_IMAGE"]
.param vin_mv=0

.control
set num_threads=1
save v(ready_v) v(over_v) v(comp_ip) v(vdd_ip) v(reset_ip) v(vref_src) i(vanalog) i(vreference)
save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11)
tran 20n 340u 0 5n

* code at the first ready, after the discarded step
meas tran tread when v(ready_v)=0.5 fall=1
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
meas tran raw find bus at=$&tread
* the bus is read from analog bridge outputs, so it is rounded to whole counts
let code = floor(raw + 0.5) - 4096 * (raw gt 2047)
meas tran over_at_ready find v(over_v) at=$&tread
let overrange = over_at_ready

* each step's count from the ramp's release to the comparator's flip
* Steps 1 and 2 are released at the second and third falls of reset.
meas tran supply_start avg v(vdd_ip) from=1u to=2u
let half = supply_start / 2
meas tran release_1 when v(reset_ip)=$&half fall=2 td=1u
meas tran release_2 when v(reset_ip)=$&half fall=3 td=1u
meas tran flip_1 when v(comp_ip)=$&half rise=1 td=$&release_1
meas tran flip_2 when v(comp_ip)=$&half rise=1 td=$&release_2
let clock = 62.5e-9
let count_step1 = (flip_1 - release_1) / clock
let count_step2 = (flip_2 - release_2) / clock
let count_difference = count_step2 - count_step1
let release_phase = (release_1 - 31.25e-9) / clock - floor((release_1 - 31.25e-9) / clock)

* analog power over the conversion, from the rise of zero to ready
let analog = v(vdd_ip) * i(vanalog)
meas tran analog_avg avg analog from=113.1u to=337.0u
let reference = -v(vref_src) * i(vreference)
meas tran reference_avg avg reference from=113.1u to=337.0u
let power_uw = analog_avg * 1e6
let reference_uw = reference_avg * 1e6
print code overrange count_step1 count_step2 count_difference release_phase power_uw reference_uw
.endc
.end
