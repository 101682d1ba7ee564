bidstep: the conversions after fine rises and after it falls, against the settled code of each mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bidstep_analog.spice
.include converter_harness.spice
.include logic_icarus.spice
.param vdd=1.8 vref=1.2
.param vin_mv=3 fine=0

* Two default conversions after the discarded step end at 561.035 us. Fine rises at 562 us,
* during the reset of the third, which ends it without ready. Four fine conversions after
* their discarded step end at 4162.03 us, and fine falls at 4163 us, during the reset of the
* fifth. Three default conversions follow their discarded step.
.param fine_toggle=562u fine_return=4163u

.control
set num_threads=1
save v(ready_v) v(comp_ip) v(vdd_ip) v(reset_ip) v(slow_ip) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11)
tran 20n 4948u 0 5n

meas tran supply_start avg v(vdd_ip) from=1u to=2u
let half = supply_start / 2
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
let clock = 62.5e-9

* the nine readies: default 1 and 2, fine 1 to 4, default 1 to 3 after the return
* Reset falls 1, 6 and 15 release the discarded steps, and conversion k of the nine is
* released at the two falls after them.
let first_fall = vector(9)
let first_fall[0] = 2
let first_fall[1] = 4
let first_fall[2] = 7
let first_fall[3] = 9
let first_fall[4] = 11
let first_fall[5] = 13
let first_fall[6] = 16
let first_fall[7] = 18
let first_fall[8] = 20
let index = 0
dowhile index < 9
  let number = index + 1
  let tread = -1
  meas tran tread when v(ready_v)=0.5 fall=$&number
  if tread < 0
    echo "error: ready $&number is missing"
    quit 1
  end
  meas tran raw find bus at=$&tread
  let fall_1 = first_fall[index]
  let fall_2 = fall_1 + 1
  meas tran release_1 when v(reset_ip)=$&half fall=$&fall_1 td=1u
  meas tran release_2 when v(reset_ip)=$&half fall=$&fall_2 td=1u
  meas tran flip_1 when v(comp_ip)=$&half rise=1 td=$&release_1
  meas tran flip_2 when v(comp_ip)=$&half rise=1 td=$&release_2
  meas tran slow_level find v(slow_ip) at=$&release_2
  if tread < release_2
    echo "error: ready $&number comes before its step 2"
    quit 1
  end
  set name = "conversion_$&number"
  let {$name}_code = floor(raw + 0.5) - 4096 * (raw gt 2047)
  let {$name}_fraction = ((flip_2 - release_2) - (flip_1 - release_1)) / clock
  let {$name}_slow = slow_level gt half
  print {$name}_code {$name}_fraction {$name}_slow
  let index = index + 1
end

* fine conversions 1 to 3 against the fourth, default ones after the return against the second before
let rise = vector(3)
let rise[0] = conversion_3_code - conversion_6_code
let rise[1] = conversion_4_code - conversion_6_code
let rise[2] = conversion_5_code - conversion_6_code
let fall = vector(3)
let fall[0] = conversion_7_code - conversion_2_code
let fall[1] = conversion_8_code - conversion_2_code
let fall[2] = conversion_9_code - conversion_2_code
let rise_analog = vector(3)
let rise_analog[0] = conversion_3_fraction - conversion_6_fraction
let rise_analog[1] = conversion_4_fraction - conversion_6_fraction
let rise_analog[2] = conversion_5_fraction - conversion_6_fraction
let fall_analog = vector(3)
let fall_analog[0] = conversion_7_fraction - conversion_2_fraction
let fall_analog[1] = conversion_8_fraction - conversion_2_fraction
let fall_analog[2] = conversion_9_fraction - conversion_2_fraction
let rise_error_lsb = vecmax(abs(rise))
let fall_error_lsb = vecmax(abs(fall))
let rise_fraction_error = vecmax(abs(rise_analog))
let fall_fraction_error = vecmax(abs(fall_analog))
print rise_error_lsb fall_error_lsb rise_fraction_error fall_fraction_error
* CPU seconds of this run, for the README's table
shell $ROOT/benches/cpu_seconds.sh
.endc
.end
