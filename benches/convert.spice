bidstep conversion at full scale
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include converter_harness.spice
.param vdd=1.8 vref=1.2
.param vin_mv=4

.control
set num_threads=1
save v(ready_v) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(over_v)
tran 20n 340u
meas tran tread when v(ready_v)=0.5 fall=1
let code_fs = 0
let bit = 0
while bit < 12
  meas tran level find v(b{$&bit}) at=$&tread
  let code_fs = code_fs + (level gt 0.5) * 2^bit
  let bit = bit + 1
end
let code_fs = code_fs - 4096 * (code_fs gt 2047)
meas tran overrange find v(over_v) at=$&tread
rusage totcputime
print code_fs
.endc
.end
