raw offset of mux, preamp and comparator
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/input_mux.spice
.include ../spice/preamp.spice
.include ../spice/comparator.spice
.include ../spice/pedestal.spice
.param vdd=1.8 vref=1.2

vsupply vdd 0 {vdd}
vreference vref 0 {vref}

* bridge
rtop_p vdd arm_p 5k
rbot_p arm_p 0 5k
rtop_n vdd bridge_n 5k
rbot_n bridge_n 0 5k
vin bridge_p arm_p 0
vzero zero 0 0

* bias stand-ins, ptat
bipre vdd ipre i={2.5e-6/300.15}*(temper+273.15)
bicmp vdd icmp i={2.5e-6/300.15}*(temper+273.15)

xmux vdd 0 bridge_p bridge_n in_p in_n zero input_mux
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xdivider vref 0 vset reset_level pedestal pedestal
xcomp vdd 0 out_p out_n pedestal pedestal icmp comp comparator

.control
set num_threads=1
save v(comp) v(vdd)
op
let threshold = v(vdd)/2
dc vin -20m 20m 0.1m
meas dc coarse when v(comp)=$&threshold cross=1
let low = coarse - 0.2m
let high = coarse + 0.2m
dc vin $&low $&high 1u
meas dc fine when v(comp)=$&threshold cross=1
let offset_mv = fine*1e3
print offset_mv
.endc
.end
