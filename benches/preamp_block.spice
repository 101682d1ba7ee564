preamp block bench: input mux and preamp on a bridge
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/input_mux.spice
.include ../spice/preamp.spice

.param vdd=1.8 vref=1.2 vin_mv=0
.param unbalance={vin_mv*1e-3/vdd}

* supplies
vsupply vdd 0 {vdd}
vexcite excite 0 {vdd}

* bridge
rtop_p excite bridge_arm_p {5k*(1-unbalance)} noisy=0
rbot_p bridge_arm_p 0 {5k*(1+unbalance)} noisy=0
rtop_n excite bridge_n {5k*(1+unbalance)} noisy=0
rbot_n bridge_n 0 {5k*(1-unbalance)} noisy=0
vsig bridge_p bridge_arm_p dc 0 ac 1

* zero control
vzero zero_source 0 dc 0 pulse({vdd} 0 2u 2n 2n 1 2)
rzero zero_source zero 1k

* bias stand-in
* The 2.5 uA is scaled as a beta multiplier would scale it, PTAT and inversely with the sheet resistance of res_high_po.
bptat ptat 0 v={2.5e-6*23308.58}*(temper+273.15)/300.15
xrptat ptat ptat_sense 0 sky130_fd_pr__res_high_po_1p41 l=100
vptat ptat_sense 0 0
fipre vdd ipre vptat 1

* device under test
xmux vdd 0 bridge_p bridge_n in_p in_n zero 0 input_mux
xpre vdd 0 in_p in_n out_p out_n ipre preamp

* wires and comparator load
cwire_p in_p 0 20f
cwire_n in_n 0 20f
cload_p out_p 0 0.1p
cload_n out_n 0 0.1p
ccomp_p out_p 0 50f
ccomp_n out_n 0 50f

.control
set num_threads=1

* step 2 levels
op
let vdd_level = v(vdd)
set vdd_level = $&vdd_level
let out_cm = (v(out_p) + v(out_n))/2
let tail_v = v(xpre.tail)
print out_cm tail_v

* step 2 gain
alter vsig dc = 1m
op
let high = v(out_p) - v(out_n)
set high = $&high
alter vsig dc = -1m
op
let gain = ($high - v(out_p) + v(out_n))/2m
print gain
alter vsig dc = 0

* bandwidth
ac dec 40 1k 10meg
let vd = mag(v(out_p) - v(out_n))
let half = vd[0]/sqrt(2)
meas ac f3 when vd=half fall=1
let f3db_khz = f3/1e3
print f3db_khz

* noise in step 2
noise v(out_p,out_n) vsig lin 2 10k 20k
setplot previous
let h10k = onoise_spectrum[0]/inoise_spectrum[0]
let vn_in_nv = inoise_spectrum[0]*1e9
print vn_in_nv
set h10k = $&h10k

* residual gain and noise in step 1
alter vzero dc = $vdd_level
alter vsig dc = 1m
op
let high = v(out_p) - v(out_n)
set high = $&high
alter vsig dc = -1m
op
let gain_zero = abs($high - v(out_p) + v(out_n))/2m
print gain_zero
alter vsig dc = 0
noise v(out_p,out_n) vsig lin 2 10k 20k
setplot previous
let vn_zero_nv = onoise_spectrum[0]/$h10k*1e9
print vn_zero_nv

* settling from step 1 into step 2 at full scale
alter vsig dc = 4m
save v(out_p) v(out_n) i(vsupply)
tran 5n 42u 0 20n
let vd = v(out_p) - v(out_n)
meas tran final find vd at=42u
let err = abs(vd - final)
meas tran tsettle when err=78u cross=last
let settle_us = (tsettle - 2u)*1e6
print settle_us
meas tran isupply avg i(vsupply) from=32u to=42u
let idd_ua = -isupply*1e6
print idd_ua
.endc
.end
