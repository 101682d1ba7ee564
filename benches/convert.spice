bidstep conversion at full scale
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bidstep_analog.spice
.include converter_harness.spice
.include logic_icarus.spice
.param vdd=1.8 vref=1.2
.param vin_mv=4

.control
set num_threads=1
save v(ready_v) v(over_v) v(zero_ip) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11)
tran 20n 340u 0 5n

* code at the first ready, after the discarded step
meas tran tread when v(ready_v)=0.5 fall=1
let bus = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7) + 256*v(b8) + 512*v(b9) + 1024*v(b10) + 2048*v(b11)
meas tran raw find bus at=$&tread
* the bus is read from analog bridge outputs, so it is rounded to whole counts
let code_fs = floor(raw + 0.5) - 4096 * (raw gt 2047)
meas tran overrange find v(over_v) at=$&tread

* zero through the count of step 1
meas tran zero_min_v min v(zero_ip) from=129.2u to=224.9u
print code_fs overrange zero_min_v
.endc
.end
