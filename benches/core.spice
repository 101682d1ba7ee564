slope core count from release to flip with equal preamp outputs
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/preamp.spice
.include ../spice/slope_core.spice
.include ../spice/ramp.spice
.include ../spice/pedestal.spice
.include ../spice/comparator.spice
.param vdd=1.8 vref=1.2

* supply and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 200

* balanced bridge into the preamp
* The preamp sets the common mode, source resistance and capacitance of the equal outputs.
rtop_p vdd bridge_p 5k
rbottom_p bridge_p 0 5k
rtop_n vdd bridge_n 5k
rbottom_n bridge_n 0 5k
xpre vdd 0 bridge_p bridge_n out_p out_n ipre preamp
xbias vdd 0 vset ipre icmp iramp bias

* reset from a kit buffer, released at 16 us
vreset reset_source 0 pulse({vdd} 0 16u 2n 2n 1 2)
rreset reset_source reset_drive 50
xbuf_reset reset_drive 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2

* device under test, comparator output into a kit buffer
xcore vdd 0 vref out_p out_n iramp icmp reset vset comp 0 slope_core
xbuf_comp comp 0 0 vdd vdd comp_buffered sky130_fd_sc_hd__buf_2

* estimated wire loads between the blocks
cw_out_p out_p 0 15f
cw_out_n out_n 0 15f
cw_ipre ipre 0 20f
cw_icmp icmp 0 20f
cw_iramp iramp 0 20f
cw_vset vset 0 20f
cw_reset reset 0 10f
cw_comp comp 0 10f

.control
set num_threads=1
save v(reset) v(comp_buffered) v(vdd)

* one step, 256 reset clocks then at most 1536 counts
tran 20n 113u
meas tran supply avg v(vdd) from=1u to=2u
let half = supply / 2
meas tran release when v(reset)=$&half fall=1
meas tran flip when v(comp_buffered)=$&half rise=1 td=$&release
let clock = 62.5e-9
let count_zero = (flip - release) / clock
print count_zero
* CPU seconds of this run, for the README's table
shell $ROOT/benches/cpu_seconds.sh
.endc
.end
