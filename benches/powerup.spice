bidstep conversions at zero input after a 10 us supply ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter_harness.spice
.include logic_icarus.spice
.param vdd=1.8 vref=1.2
.param vin_mv=0 powerup_us=10

.control
set num_threads=1
save v(ready_v) v(comp_ip) v(reset_ip) v(vdd_ip) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11)

* discarded step from rst_n at 10.5 us, then eight conversions
tran 20n 1920u
let half = vdd_ip[length(vdd_ip) - 1] / 2
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
let clock = 62.5e-9
let codes = vector(8)
let residuals = vector(8)
let ends_us = vector(8)

* code and analog residual of each conversion
* Conversion k has its step 1 released at fall 2k of reset and its step 2 at fall 2k + 1,
* counted from 20 us, after the supply ramp.
* A failed meas keeps its old value, so each one starts from a sentinel that stops the run.
foreach k 1 2 3 4 5 6 7 8
  let index = $k - 1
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
  meas tran flip_1 when v(comp_ip)=$&half rise=1 td=$&release_1
  meas tran flip_2 when v(comp_ip)=$&half rise=1 td=$&release_2
  if tread < 0 | release_1 < 0 | release_2 < 0 | flip_1 < 0 | flip_2 < 0
    echo "error: conversion $k has no ready, release or flip"
    quit 1
  end
  meas tran raw find bus at=$&tread
  let codes[$&index] = raw - 4096 * (raw gt 2047)
  let residuals[$&index] = ((flip_2 - release_2) - (flip_1 - release_1)) / clock
  let ends_us[$&index] = tread * 1e6
end
print codes residuals ends_us

* first conversion from which every code stays within one count, and every residual within 0.5
let good_code_us = 9999
let good_residual_us = 9999
let codes_held = 1
let residuals_held = 1
let index = 7
dowhile index >= 0
  let codes_held = codes_held & (abs(codes[$&index]) <= 1)
  let residuals_held = residuals_held & (abs(residuals[$&index]) < 0.5)
  if codes_held
    let good_code_us = ends_us[$&index]
  end
  if residuals_held
    let good_residual_us = ends_us[$&index]
  end
  let index = index - 1
end
print good_code_us good_residual_us
.endc
.end
