bidstep conversions at zero input after a 10 us supply ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bidstep_analog.spice
.include converter_harness.spice
.include logic_icarus.spice
.param vdd=1.8 vref=1.2
.param vin_mv=0 powerup_us=10

.control
set num_threads=1
save v(ready_v) v(over_v) v(comp_ip) v(reset_ip) v(vdd_ip) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11)

* discarded step from rst_n at 10.5 us, then eight conversions
tran 20n 1920u 0 5n
let half = vdd_ip[length(vdd_ip) - 1] / 2
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
let clock = 62.5e-9

* code and analog residual of each conversion
* Conversion k has its step 1 released at fall 2k of reset and its step 2 at fall 2k + 1,
* counted from 20 us, after the supply ramp. A failed meas keeps its old value, so each
* one starts from a sentinel that stops the run.
* The first conversion of the last unbroken run of good ones is kept: good codes are within
* one count and not overrange, good residuals below 0.5 LSB.
let good_code_us = -1
let good_residual_us = -1
foreach k 1 2 3 4 5 6 7 8
  let fall_1 = 2 * $k
  let fall_2 = 2 * $k + 1
  let tread = -1
  let release_1 = -1
  let release_2 = -1
  let flip_1 = -1
  let flip_2 = -1
  meas tran tread when v(ready_v)=0.5 fall=$k
  meas tran release_1 when v(reset_ip)=$&half fall=$&fall_1 td=20u
  meas tran release_2 when v(reset_ip)=$&half fall=$&fall_2 td=20u
  if tread lt 0 | release_1 lt 0 | release_2 lt 0
    echo "error: conversion $k has no ready or release"
    quit 1
  end
  meas tran raw find bus at=$&tread
  meas tran overrange find v(over_v) at=$&tread
  * the bus is read from analog bridge outputs, so it is rounded to whole counts
  let code = floor(raw + 0.5) - 4096 * (raw gt 2047)
  let end_us = tread * 1e6

  * a step with no crossing has no flip, and its residual is left out
  meas tran flip_1 when v(comp_ip)=$&half rise=1 td=$&release_1
  meas tran flip_2 when v(comp_ip)=$&half rise=1 td=$&release_2
  let crossed = flip_1 gt release_1 & flip_1 lt release_2 & flip_2 gt release_2 & flip_2 lt tread
  if crossed
    let residual = ((flip_2 - release_2) - (flip_1 - release_1)) / clock
  else
    let residual = 9999
  end
  echo "conversion $k ends at $&end_us us: code $&code, overrange $&overrange, residual $&residual LSB"

  if abs(code) le 1 & overrange lt 0.5
    if good_code_us lt 0
      let good_code_us = end_us
    end
  else
    let good_code_us = -1
  end
  if abs(residual) lt 0.5
    if good_residual_us lt 0
      let good_residual_us = end_us
    end
  else
    let good_residual_us = -1
  end
end
print good_code_us good_residual_us
.endc
.end
