bidstep conversion in fine mode, the first after the discarded step, with each step's count from the flip times
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bidstep_top.spice
.include $ROOT/benches/converter_harness.spice
.model bidstep_logic d_cosim simulation="ivlng" sim_args=["$LOGIC_IMAGE"]
.param fine=1
.param vin_mv=0

.control
set num_threads=1
save v(ready_v) v(over_v) v(comp_ip) v(vdd_ip) v(reset_ip) v(slow_ip)
save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11)

* the discarded step and one conversion of 256 + 6144 clocks a step
tran 20n 1202u 0 5n

meas tran supply_start avg v(vdd_ip) from=1u to=2u
let half = supply_start / 2

* code at the first ready
meas tran tread when v(ready_v)=0.5 fall=1
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
meas tran raw find bus at=$&tread
* the bus is read from analog bridge outputs, so it is rounded to whole counts
let code = floor(raw + 0.5) - 4096 * (raw gt 2047)
meas tran over_at_ready find v(over_v) at=$&tread
let overrange = over_at_ready

* the discarded step, step 1 and step 2 are released at the first three falls of reset
meas tran release_0 when v(reset_ip)=$&half fall=1 td=1u
meas tran release_1 when v(reset_ip)=$&half fall=2 td=1u
meas tran release_2 when v(reset_ip)=$&half fall=3 td=1u
let step_us = (release_2 - release_1) * 1e6
if abs(release_1 - release_0 - 400u) > 0.2u or abs(step_us - 400) > 0.2
  echo "error: the steps are not 6400 clocks apart"
  quit 1
end
meas tran slow_1 find v(slow_ip) at=$&release_1
meas tran slow_2 find v(slow_ip) at=$&release_2
if slow_1 < half or slow_2 < half
  echo "error: slow is not high through the conversion"
  quit 1
end

* each step's count from the ramp's release to the comparator's flip
meas tran flip_1 when v(comp_ip)=$&half rise=1 td=$&release_1
meas tran flip_2 when v(comp_ip)=$&half rise=1 td=$&release_2
let clock = 62.5e-9
let count_step1 = (flip_1 - release_1) / clock
let count_step2 = (flip_2 - release_2) / clock
let count_difference = count_step2 - count_step1
let release_phase = (release_1 - 31.25e-9) / clock - floor((release_1 - 31.25e-9) / clock)
print code overrange count_step1 count_step2 count_difference release_phase
.endc
.end
