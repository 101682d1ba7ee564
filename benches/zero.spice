bidstep residual offset and supply ripple at zero input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bidstep_analog.spice
.include converter_harness.spice
.include logic_icarus.spice
.param vdd=1.8 vref=1.2
.param vin_mv=0

* Four conversions in one transient: two clean, then one under each ripple.
* The discarded step is released at 17.035 us and every step lasts 112 us, so conversion k
* runs from 113.035 + 224 (k - 1) us to its ready, its steps released at the reset falls 2k
* and 2k + 1.
* Conversion 3: 20 mVpp square ripple at 1 MHz, on from 561.5 us for 223 cycles. Both of its
* crossings see the same phase of the ripple, the phase of a ripple started at 0.5 us.
.param ripple1_mv=20 ripple1_hz=1meg ripple1_start=561.5u ripple1_cycles=223
* Conversion 4: the same at 1 MHz + 1/(2 x 112 us), whose phases at the two crossings are
* opposite. The start puts the phase at step 1's release where a ripple started at 0.5 us
* would have it in a conversion after the discarded step; 224 cycles end before ready.
.param ripple2_mv=20 ripple2_hz=1.0044642857meg ripple2_start=785.99333u ripple2_cycles=224

.control
set num_threads=1
save v(ready_v) v(comp_ip) v(vdd_ip) v(reset_ip) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11)
tran 20n 1012u 0 5n

meas tran supply_start avg v(vdd_ip) from=1u to=2u
let half = supply_start / 2
meas tran release_discarded when v(reset_ip)=$&half fall=1 td=1u
if abs(release_discarded - 17.035u) > 0.2u
  echo "error: the ramp was not held in reset through the discarded step"
  quit 1
end
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
let clock = 62.5e-9

* codes at the four readies
* The bus is read from analog bridge outputs, so it is rounded to whole counts.
meas tran tread_1 when v(ready_v)=0.5 fall=1
meas tran tread_2 when v(ready_v)=0.5 fall=2
meas tran tread_3 when v(ready_v)=0.5 fall=3
meas tran tread_4 when v(ready_v)=0.5 fall=4
meas tran raw_1 find bus at=$&tread_1
meas tran raw_2 find bus at=$&tread_2
meas tran raw_3 find bus at=$&tread_3
meas tran raw_4 find bus at=$&tread_4
let code_first = floor(raw_1 + 0.5) - 4096 * (raw_1 gt 2047)
let code_second = floor(raw_2 + 0.5) - 4096 * (raw_2 gt 2047)
let code_coherent = floor(raw_3 + 0.5) - 4096 * (raw_3 gt 2047)
let code_opposite = floor(raw_4 + 0.5) - 4096 * (raw_4 gt 2047)

* each step's count from its release to the comparator's flip
meas tran release_1 when v(reset_ip)=$&half fall=2 td=1u
meas tran release_2 when v(reset_ip)=$&half fall=3 td=1u
meas tran release_3 when v(reset_ip)=$&half fall=4 td=1u
meas tran release_4 when v(reset_ip)=$&half fall=5 td=1u
meas tran release_5 when v(reset_ip)=$&half fall=6 td=1u
meas tran release_6 when v(reset_ip)=$&half fall=7 td=1u
meas tran release_7 when v(reset_ip)=$&half fall=8 td=1u
meas tran release_8 when v(reset_ip)=$&half fall=9 td=1u
meas tran flip_1 when v(comp_ip)=$&half rise=1 td=$&release_1
meas tran flip_2 when v(comp_ip)=$&half rise=1 td=$&release_2
meas tran flip_3 when v(comp_ip)=$&half rise=1 td=$&release_3
meas tran flip_4 when v(comp_ip)=$&half rise=1 td=$&release_4
meas tran flip_5 when v(comp_ip)=$&half rise=1 td=$&release_5
meas tran flip_6 when v(comp_ip)=$&half rise=1 td=$&release_6
meas tran flip_7 when v(comp_ip)=$&half rise=1 td=$&release_7
meas tran flip_8 when v(comp_ip)=$&half rise=1 td=$&release_8
let count_step1 = (flip_1 - release_1) / clock
let count_second_step2 = (flip_4 - release_4) / clock
let count_coherent_step2 = (flip_6 - release_6) / clock

* analog residual of each conversion, step 2's count less step 1's
let residual_first_lsb = ((flip_2 - release_2) - (flip_1 - release_1)) / clock
let residual_second_lsb = ((flip_4 - release_4) - (flip_3 - release_3)) / clock
let residual_coherent_lsb = ((flip_6 - release_6) - (flip_5 - release_5)) / clock
let residual_opposite_lsb = ((flip_8 - release_8) - (flip_7 - release_7)) / clock

* the clean figures, and the shifts under ripple against the second clean conversion,
* the one closest in time; one count is one 62.5 ns clock
let offset_lsb = max(abs(code_first), abs(code_second))
let step_shift_lsb = abs(count_coherent_step2 - count_second_step2)
let shift_coherent = abs(code_coherent - code_second)
let shift_opposite = abs(code_opposite - code_second)
let ripple_shift_lsb = max(shift_coherent, shift_opposite)
let residual_shift_opposite_lsb = abs(residual_opposite_lsb - residual_second_lsb)
print code_first code_second offset_lsb residual_first_lsb residual_second_lsb count_step1
print code_coherent residual_coherent_lsb step_shift_lsb code_opposite residual_opposite_lsb
print shift_coherent shift_opposite ripple_shift_lsb residual_shift_opposite_lsb
* CPU seconds of this run, for the README's table
shell $ROOT/benches/cpu_seconds.sh
.endc
.end
