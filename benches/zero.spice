bidstep residual offset and supply ripple at zero input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bidstep_analog.spice
.include converter_harness.spice
.include logic_verilator.spice
.param vdd=1.8 vref=1.2
.param vin_mv=0 ripple_mv=0 ripple_hz=1meg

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
meas tran release_clean when v(reset_ip)=$&half fall=1 td=1u
if abs(release_clean - 17.035u) > 0.2u
  echo Error: the ramp was not held in reset through the discarded step
end
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
meas tran tread_first when v(ready_v)=0.5 fall=1
meas tran raw_first find bus at=$&tread_first
meas tran tread_second when v(ready_v)=0.5 fall=2
meas tran raw_second find bus at=$&tread_second
* the bus is read from analog bridge outputs, so it is rounded to whole counts
let code_first = floor(raw_first + 0.5) - 4096 * (raw_first gt 2047)
let code_second = floor(raw_second + 0.5) - 4096 * (raw_second gt 2047)
let offset_lsb = max(abs(code_first), abs(code_second))

* analog residual, step 2's count from release to flip less step 1's
* Steps 1 and 2 of the first conversion are released at the second and third falls of reset.
meas tran release_1 when v(reset_ip)=$&half fall=2 td=1u
meas tran release_2 when v(reset_ip)=$&half fall=3 td=1u
meas tran release_3 when v(reset_ip)=$&half fall=4 td=1u
meas tran release_4 when v(reset_ip)=$&half fall=5 td=1u
meas tran flip_1 when v(comp_ip)=$&half rise=1 td=$&release_1
meas tran flip_2 when v(comp_ip)=$&half rise=1 td=$&release_2
meas tran flip_3 when v(comp_ip)=$&half rise=1 td=$&release_3
meas tran flip_4 when v(comp_ip)=$&half rise=1 td=$&release_4
let clock = 62.5e-9
let residual_first_lsb = ((flip_2 - release_2) - (flip_1 - release_1)) / clock
let residual_second_lsb = ((flip_4 - release_4) - (flip_3 - release_3)) / clock
let count_step1 = (flip_1 - release_1) / clock
print code_first code_second offset_lsb residual_first_lsb residual_second_lsb count_step1
set code_clean = $&code_first
set residual_clean = $&residual_first_lsb
set flip_clean = $&flip_2

* first conversion under 20 mVpp square ripple at 1 MHz
* At exactly 1 MHz both crossings see the same phase of the ripple.
alterparam ripple_mv=20
alterparam ripple_hz=1meg
reset
tran 20n 360u
meas tran supply_start avg v(vdd_ip) from=1u to=2u
let half = supply_start / 2
meas tran release_coherent when v(reset_ip)=$&half fall=1 td=1u
if abs(release_coherent - 17.035u) > 0.2u
  echo Error: the ramp was not held in reset through the discarded step
end
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
meas tran tread_coherent when v(ready_v)=0.5 fall=1
meas tran raw_coherent find bus at=$&tread_coherent
let code_coherent = floor(raw_coherent + 0.5) - 4096 * (raw_coherent gt 2047)
meas tran release_coherent_1 when v(reset_ip)=$&half fall=2 td=1u
meas tran release_coherent_2 when v(reset_ip)=$&half fall=3 td=1u
meas tran flip_coherent_1 when v(comp_ip)=$&half rise=1 td=$&release_coherent_1
meas tran flip_coherent_2 when v(comp_ip)=$&half rise=1 td=$&release_coherent_2
let clock = 62.5e-9
let residual_coherent_lsb = ((flip_coherent_2 - release_coherent_2) - (flip_coherent_1 - release_coherent_1)) / clock
let step_shift_lsb = abs(flip_coherent_2 - $flip_clean) / clock
print code_coherent residual_coherent_lsb step_shift_lsb
set code_coherent = $&code_coherent

* the same at 1 MHz + 1/(2 x 112 us)
* The two crossings lie 112 us apart, so this ripple has opposite phases at them.
alterparam ripple_hz=1.0044642857meg
reset
tran 20n 340u
meas tran supply_start avg v(vdd_ip) from=1u to=2u
let half = supply_start / 2
meas tran release_opposite when v(reset_ip)=$&half fall=1 td=1u
if abs(release_opposite - 17.035u) > 0.2u
  echo Error: the ramp was not held in reset through the discarded step
end
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
meas tran tread_opposite when v(ready_v)=0.5 fall=1
meas tran raw_opposite find bus at=$&tread_opposite
let code_opposite = floor(raw_opposite + 0.5) - 4096 * (raw_opposite gt 2047)
meas tran release_opposite_1 when v(reset_ip)=$&half fall=2 td=1u
meas tran release_opposite_2 when v(reset_ip)=$&half fall=3 td=1u
meas tran flip_opposite_1 when v(comp_ip)=$&half rise=1 td=$&release_opposite_1
meas tran flip_opposite_2 when v(comp_ip)=$&half rise=1 td=$&release_opposite_2
let clock = 62.5e-9
let residual_opposite_lsb = ((flip_opposite_2 - release_opposite_2) - (flip_opposite_1 - release_opposite_1)) / clock
print code_opposite residual_opposite_lsb

* shifts in counts, one count being one 62.5 ns clock
let shift_coherent = abs($code_coherent - $code_clean)
let shift_opposite = abs(code_opposite - $code_clean)
let ripple_shift_lsb = max(shift_coherent, shift_opposite)
let residual_shift_opposite_lsb = abs(residual_opposite_lsb - $residual_clean)
print shift_coherent shift_opposite ripple_shift_lsb residual_shift_opposite_lsb
.endc
.end
