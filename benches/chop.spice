bidstep chop mode: the first pair at zero input, then the pair after the bridge steps to +4 mV
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bidstep_analog.spice
.include converter_harness.spice
.include logic_icarus.spice
.param vdd=1.8 vref=1.2
.param vin_mv=0 chop=1

* Four conversions after the discarded step, as in bench zero: conversion k runs from
* 113.035 + 224 (k - 1) us, its steps released at the reset falls 2k and 2k + 1. Conversions
* 1 and 2 make the first pair at 0 mV. The bridge steps during step 1 of conversion 3, while
* the mux shorts the preamp's inputs, and conversions 3 and 4 make the pair at +4 mV.
.param step_mv=4 step_start=565u

.control
set num_threads=1
save v(ready_v) v(over_v) v(comp_ip) v(vdd_ip) v(reset_ip) v(swap_ip) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11)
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

* readies
* The first must follow conversion 2, because conversion 1 has no pair.
meas tran tread_1 when v(ready_v)=0.5 fall=1
meas tran tread_2 when v(ready_v)=0.5 fall=2
meas tran tread_3 when v(ready_v)=0.5 fall=3
if tread_1 < 500u
  echo "error: ready rose after the first conversion of chop mode"
  quit 1
end

* pair codes in half LSB, rounded from the analog bridge outputs
meas tran raw_1 find bus at=$&tread_1
meas tran raw_3 find bus at=$&tread_3
meas tran over_3 find v(over_v) at=$&tread_3
let code_first_pair = floor(raw_1 + 0.5) - 4096 * (raw_1 gt 2047)
let code_pair = floor(raw_3 + 0.5) - 4096 * (raw_3 gt 2047)
let code_lsb = code_pair / 2
let overrange = over_3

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

* polarity of each conversion from swap during its step 2
meas tran swap_1 find v(swap_ip) at=$&release_2
meas tran swap_2 find v(swap_ip) at=$&release_4
meas tran swap_3 find v(swap_ip) at=$&release_6
meas tran swap_4 find v(swap_ip) at=$&release_8
let polarity_1 = swap_1 gt $&half
let polarity_2 = swap_2 gt $&half
let polarity_3 = swap_3 gt $&half
let polarity_4 = swap_4 gt $&half
if polarity_1 = polarity_2
  echo "error: the first pair's conversions have the same polarity"
  quit 1
end
if polarity_3 = polarity_4
  echo "error: the second pair's conversions have the same polarity"
  quit 1
end

* analog difference of each conversion, step 2's count less step 1's, and S(n) with its sign
let difference_1 = ((flip_2 - release_2) - (flip_1 - release_1)) / clock
let difference_2 = ((flip_4 - release_4) - (flip_3 - release_3)) / clock
let difference_3 = ((flip_6 - release_6) - (flip_5 - release_5)) / clock
let difference_4 = ((flip_8 - release_8) - (flip_7 - release_7)) / clock
let signed_1 = (1 - 2 * polarity_1) * difference_1
let signed_2 = (1 - 2 * polarity_2) * difference_2
let signed_3 = (1 - 2 * polarity_3) * difference_3
let signed_4 = (1 - 2 * polarity_4) * difference_4

* the pair's analog figures in LSB, (S(n) + S(n-1))/2
let residual_signed_lsb = (signed_1 + signed_2) / 2
let residual_lsb = abs(residual_signed_lsb)
let fraction_pair_lsb = (signed_3 + signed_4) / 2
print code_first_pair residual_lsb residual_signed_lsb difference_1 difference_2 polarity_1 polarity_2
print code_pair code_lsb overrange fraction_pair_lsb difference_3 difference_4 polarity_3 polarity_4
* CPU seconds of this run, for the README's table
shell $ROOT/benches/cpu_seconds.sh
.endc
.end
