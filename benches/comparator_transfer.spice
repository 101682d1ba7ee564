comparator transfer bench: ramp - pedestal at the flip against out_p - out_n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/preamp.spice
.include ../spice/ramp.spice
.include ../spice/pedestal.spice
.include ../spice/comparator.spice

.param vdd=1.8 vref=1.2

* supplies
* The comparator has its own supply ammeter.
vsupply vdd 0 {vdd}
vcomparator_meter vdd vdd_comparator 0
vref_source vref_ideal 0 {vref}
rvref vref_ideal vref 200

* bias, loaded by the preamp and by the ramp held in reset
vin_p source_p 0 {vdd/2}
rin_p source_p in_p 2.5k
vin_n source_n 0 {vdd/2}
rin_n source_n in_n 2.5k
vreset reset_source 0 {vdd}
rreset reset_source reset 1k
xbias vdd 0 vset ipre icmp_bias iramp bias
vicmp_meter icmp_bias icmp 0
xpre vdd 0 in_p in_n preamp_p preamp_n ipre preamp
xdivider vref 0 vset reset_level pedestal pedestal
xramp vdd 0 iramp reset reset_level ramp_held 0 ramp

* preamp outputs from bench sources
* The common mode follows the preamp's load drop, 0.5 V at 27 C and PTAT.
bcommon common 0 v={vdd} - 0.5*(temper+273.15)/300.15
vdiff_p drive_p common 0
vdiff_n common drive_n 0
rdrive_p drive_p out_p 33k
rdrive_n drive_n out_n 33k
cdrive out_p out_n 24p

* ramp from a bench source riding on the pedestal tap
* dc sets ramp - pedestal for the sweeps, pwl is 5 mV/us through zero at 10 us.
vramp ramp_source pedestal dc 0 pwl(0 -50m 20u 50m)
rramp ramp_source ramp 1k

* device under test
xcomparator vdd_comparator 0 out_p out_n ramp pedestal icmp comp comparator

* estimated wire loads
cw_icmp icmp 0 20f
cw_ramp ramp 0 20f
cw_comp comp 0 10f
cload comp 0 5f

.control
set num_threads=1
save v(comp) v(vdd)
op
let half_supply = v(vdd)/2
set threshold = "$&half_supply"

* transfer, coarse then fine sweep of the ramp at each input
setplot const
let count = 0
let sum_x = 0
let sum_x2 = 0
let sum_x3 = 0
let sum_x4 = 0
let sum_y = 0
let sum_xy = 0
let sum_x2y = 0
dowhile count < 15
  set flip = "none"
  let input = (count - 7)*10m
  alter vdiff_p dc = input/2
  alter vdiff_n dc = input/2
  let low = input - 40m
  let high = input + 40m
  dc vramp $&low $&high 0.5m
  meas dc coarse when v(comp)=$threshold rise=1
  let low = coarse - 0.6m
  let high = coarse + 0.6m
  dc vramp $&low $&high 5u
  meas dc fine when v(comp)=$threshold rise=1
  set flip = "$&fine"
  destroy all
  setplot const
  unlet y
  let count = count + 1
  let x = (count - 8)*10
  let y = $flip*1e3
  echo "point_{$&count}_in_mv = $&x"
  echo "point_{$&count}_ramp_mv = $&y"
  let sum_x = sum_x + x
  let sum_x2 = sum_x2 + x^2
  let sum_x3 = sum_x3 + x^3
  let sum_x4 = sum_x4 + x^4
  let sum_y = sum_y + y
  let sum_xy = sum_xy + x*y
  let sum_x2y = sum_x2y + x^2*y
end

* quadratic fit in mV, y = a + b x + c x^2, by Cramer's rule
let det = count*(sum_x2*sum_x4 - sum_x3^2) - sum_x*(sum_x*sum_x4 - sum_x3*sum_x2) + sum_x2*(sum_x*sum_x3 - sum_x2^2)
let det_a = sum_y*(sum_x2*sum_x4 - sum_x3^2) - sum_x*(sum_xy*sum_x4 - sum_x3*sum_x2y) + sum_x2*(sum_xy*sum_x3 - sum_x2*sum_x2y)
let det_b = count*(sum_xy*sum_x4 - sum_x2y*sum_x3) - sum_y*(sum_x*sum_x4 - sum_x3*sum_x2) + sum_x2*(sum_x*sum_x2y - sum_xy*sum_x2)
let det_c = count*(sum_x2*sum_x2y - sum_x3*sum_xy) - sum_x*(sum_x*sum_x2y - sum_x3*sum_y) + sum_y*(sum_x*sum_x3 - sum_x2^2)
let intercept_mv = det_a/det
let slope = det_b/det
let curvature = det_c/det*1e3
print intercept_mv slope curvature

* tail headroom over the ramp range at zero input
alter vdiff_p dc = 0
alter vdiff_n dc = 0
save v(comp) v(xcomparator.src_br) v(xcomparator.src_bp) @m.xcomparator.xbotap.msky130_fd_pr__nfet_01v8[vds] @m.xcomparator.xbotap.msky130_fd_pr__nfet_01v8[vdsat] @m.xcomparator.xcasap.msky130_fd_pr__nfet_01v8[vds] @m.xcomparator.xcasap.msky130_fd_pr__nfet_01v8[vdsat] @m.xcomparator.xbotan.msky130_fd_pr__nfet_01v8[vds] @m.xcomparator.xbotan.msky130_fd_pr__nfet_01v8[vdsat] @m.xcomparator.xcasan.msky130_fd_pr__nfet_01v8[vds] @m.xcomparator.xcasan.msky130_fd_pr__nfet_01v8[vdsat] @m.xcomparator.xbotbr.msky130_fd_pr__nfet_01v8[vds] @m.xcomparator.xbotbr.msky130_fd_pr__nfet_01v8[vdsat] @m.xcomparator.xcasbr.msky130_fd_pr__nfet_01v8[vds] @m.xcomparator.xcasbr.msky130_fd_pr__nfet_01v8[vdsat] @m.xcomparator.xbotbp.msky130_fd_pr__nfet_01v8[vds] @m.xcomparator.xbotbp.msky130_fd_pr__nfet_01v8[vdsat] @m.xcomparator.xcasbp.msky130_fd_pr__nfet_01v8[vds] @m.xcomparator.xcasbp.msky130_fd_pr__nfet_01v8[vdsat]
dc vramp -70m 70m 1m
meas dc src_br_min_v min v(xcomparator.src_br)
meas dc src_bp_min_v min v(xcomparator.src_bp)
let headroom = @m.xcomparator.xbotap.msky130_fd_pr__nfet_01v8[vds] - @m.xcomparator.xbotap.msky130_fd_pr__nfet_01v8[vdsat]
meas dc headroom_botap min headroom
let headroom = @m.xcomparator.xcasap.msky130_fd_pr__nfet_01v8[vds] - @m.xcomparator.xcasap.msky130_fd_pr__nfet_01v8[vdsat]
meas dc headroom_casap min headroom
let headroom = @m.xcomparator.xbotan.msky130_fd_pr__nfet_01v8[vds] - @m.xcomparator.xbotan.msky130_fd_pr__nfet_01v8[vdsat]
meas dc headroom_botan min headroom
let headroom = @m.xcomparator.xcasan.msky130_fd_pr__nfet_01v8[vds] - @m.xcomparator.xcasan.msky130_fd_pr__nfet_01v8[vdsat]
meas dc headroom_casan min headroom
let headroom = @m.xcomparator.xbotbr.msky130_fd_pr__nfet_01v8[vds] - @m.xcomparator.xbotbr.msky130_fd_pr__nfet_01v8[vdsat]
meas dc headroom_botbr min headroom
let headroom = @m.xcomparator.xcasbr.msky130_fd_pr__nfet_01v8[vds] - @m.xcomparator.xcasbr.msky130_fd_pr__nfet_01v8[vdsat]
meas dc headroom_casbr min headroom
let headroom = @m.xcomparator.xbotbp.msky130_fd_pr__nfet_01v8[vds] - @m.xcomparator.xbotbp.msky130_fd_pr__nfet_01v8[vdsat]
meas dc headroom_botbp min headroom
let headroom = @m.xcomparator.xcasbp.msky130_fd_pr__nfet_01v8[vds] - @m.xcomparator.xcasbp.msky130_fd_pr__nfet_01v8[vdsat]
meas dc headroom_casbp min headroom
let worst = headroom_botap
let worst = worst + (headroom_casap lt worst)*(headroom_casap - worst)
let worst = worst + (headroom_botan lt worst)*(headroom_botan - worst)
let worst = worst + (headroom_casan lt worst)*(headroom_casan - worst)
let worst = worst + (headroom_botbr lt worst)*(headroom_botbr - worst)
let worst = worst + (headroom_casbr lt worst)*(headroom_casbr - worst)
let worst = worst + (headroom_botbp lt worst)*(headroom_botbp - worst)
let worst = worst + (headroom_casbp lt worst)*(headroom_casbp - worst)
let tail_margin_mv = worst*1e3
let src_br_mv = src_br_min_v*1e3
let src_bp_mv = src_bp_min_v*1e3
let margin_botap_mv = headroom_botap*1e3
let margin_casap_mv = headroom_casap*1e3
let margin_botan_mv = headroom_botan*1e3
let margin_casan_mv = headroom_casan*1e3
let margin_botbr_mv = headroom_botbr*1e3
let margin_casbr_mv = headroom_casbr*1e3
let margin_botbp_mv = headroom_botbp*1e3
let margin_casbp_mv = headroom_casbp*1e3
print src_br_mv src_bp_mv margin_botap_mv margin_casap_mv margin_botan_mv margin_casan_mv margin_botbr_mv margin_casbr_mv margin_botbp_mv margin_casbp_mv tail_margin_mv

* zero-input threshold for the delay
alter vdiff_p dc = 0
alter vdiff_n dc = 0
dc vramp -40m 40m 0.5m
meas dc coarse when v(comp)=$threshold rise=1
let low = coarse - 0.6m
let high = coarse + 0.6m
dc vramp $&low $&high 5u
meas dc zero_flip when v(comp)=$threshold rise=1
set zero_flip = "$&zero_flip"

* delay and current for a 5 mV/us ramp
save v(comp) v(ramp) v(pedestal) i(vcomparator_meter) i(vicmp_meter)
tran 5n 20u 0 20n
let ramp_in = v(ramp) - v(pedestal)
meas tran t_in when ramp_in=$zero_flip rise=1
meas tran t_out when v(comp)=$threshold rise=1
let delay_ns = (t_out - t_in)*1e9
let current = i(vcomparator_meter) + i(vicmp_meter)
meas tran current_before avg current from=2u to=8u
meas tran current_after avg current from=14u to=20u
let comparator_ua = 1e6*((current_before gt current_after)*current_before + (current_before le current_after)*current_after)
print delay_ns comparator_ua
.endc
.end
