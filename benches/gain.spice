bidstep gain from conversions at +3 mV and -3 mV
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bidstep_analog.spice
.include converter_harness.spice
.include logic_verilator.spice
.param vdd=1.8 vref=1.2
.param vin_mv=3

.control
set num_threads=1
save v(ready_v) v(reset_ip) v(vdd_ip) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11)

* +3 mV
* The first run ends while step 1 counts, so that every output of the logic differs from
* its reset value. The co-simulated model keeps its state across reset and sends only
* changes, so outputs that were already at their reset value would not reach the bench.
tran 20n 360u
meas tran supply_start avg v(vdd_ip) from=1u to=2u
let half = supply_start / 2
meas tran release_high when v(reset_ip)=$&half fall=1 td=1u
if abs(release_high - 17.035u) > 0.2u
  echo Error: the ramp was not held in reset through the discarded step
end
meas tran tread_high when v(ready_v)=0.5 fall=1
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
meas tran raw_high find bus at=$&tread_high
* the bus is read from analog bridge outputs, so it is rounded to whole counts
let code_high = floor(raw_high + 0.5) - 4096 * (raw_high gt 2047)
set code_high = $&code_high

* -3 mV
alterparam vin_mv=-3
reset
tran 20n 340u
meas tran supply_start avg v(vdd_ip) from=1u to=2u
let half = supply_start / 2
meas tran release_low when v(reset_ip)=$&half fall=1 td=1u
if abs(release_low - 17.035u) > 0.2u
  echo Error: the ramp was not held in reset through the discarded step
end
meas tran tread_low when v(ready_v)=0.5 fall=1
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
meas tran raw_low find bus at=$&tread_low
let code_low = floor(raw_low + 0.5) - 4096 * (raw_low gt 2047)

let code_high = $code_high
let span_lsb = code_high - code_low
print code_high code_low span_lsb
.endc
.end
