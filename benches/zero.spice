bidstep residual offset and supply ripple at zero input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter_harness.spice
.include logic_verilator.spice
.param vdd=1.8 vref=1.2
.param vin_mv=0 ripple_mv=0

.control
set num_threads=1
save v(ready_v) v(comp_ip) v(vdd_ip) v(reset_ip) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11)

* first two conversions after enable
* The first run ends while step 1 counts, so that every output of the logic differs from
* its reset value. The co-simulated model keeps its state across reset and sends only
* changes, so outputs that were already at their reset value would not reach the bench.
tran 20n 580u
meas tran supply_start avg v(vdd_ip) from=1u to=2u
let half = supply_start / 2
meas tran release_clean when v(reset_ip)=$&half fall=1
if abs(release_clean - 17.035u) > 0.2u
  echo Error: the ramp was not held in reset through the discarded step
end
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
meas tran tread_first when v(ready_v)=0.5 fall=1
meas tran raw_first find bus at=$&tread_first
meas tran tread_second when v(ready_v)=0.5 fall=2
meas tran raw_second find bus at=$&tread_second
let code_first = raw_first - 4096 * (raw_first gt 2047)
let code_second = raw_second - 4096 * (raw_second gt 2047)
let offset_lsb = max(abs(code_first), abs(code_second))

* crossing of step 2 of the first conversion
meas tran supply_clean avg v(vdd_ip) from=230u to=240u
let half = supply_clean / 2
meas tran cross_clean when v(comp_ip)=$&half rise=1 td=241.2u
print code_first code_second offset_lsb
set code_clean = $&code_first
set cross_clean = $&cross_clean

* first conversion with 20 mVpp, 1 MHz square ripple
alterparam ripple_mv=20
reset
tran 20n 340u
meas tran supply_start avg v(vdd_ip) from=1u to=2u
let half = supply_start / 2
meas tran release_ripple when v(reset_ip)=$&half fall=1
if abs(release_ripple - 17.035u) > 0.2u
  echo Error: the ramp was not held in reset through the discarded step
end
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
meas tran tread_ripple when v(ready_v)=0.5 fall=1
meas tran raw_ripple find bus at=$&tread_ripple
let code_ripple = raw_ripple - 4096 * (raw_ripple gt 2047)
meas tran supply_ripple avg v(vdd_ip) from=230u to=240u
let half = supply_ripple / 2
meas tran cross_ripple when v(comp_ip)=$&half rise=1 td=241.2u

* shifts in counts, one count being one 62.5 ns clock
let ripple_shift_lsb = abs(code_ripple - $code_clean)
let step_shift_lsb = abs(cross_ripple - $cross_clean) / 62.5n
print code_ripple ripple_shift_lsb step_shift_lsb
.endc
.end
