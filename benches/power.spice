bidstep analog power over one conversion
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bidstep_analog.spice
.include converter_harness.spice
.include logic_icarus.spice
.param vdd=1.8 vref=1.2
.param vin_mv=0

.control
set num_threads=1
save v(vdd_ip) v(vref_src) i(vanalog) i(vreference) v(ready_v)
tran 20n 340u

* the conversion after the discarded step, from the rise of zero to ready
meas tran tready when v(ready_v)=0.5 rise=1
let analog = v(vdd_ip) * i(vanalog)
meas tran analog_avg avg analog from=113.1u to=337.0u
let reference = -v(vref_src) * i(vreference)
meas tran reference_avg avg reference from=113.1u to=337.0u
let power_uw = analog_avg * 1e6
let reference_uw = reference_avg * 1e6
print power_uw reference_uw tready
.endc
.end
