bidstep model characterisation: whole steps of the analog top level with the bridge stepped between steps
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bidstep_top.spice

* supply and reference as in the converter harness
vsupply supply_dc 0 {vdd}
rsupply supply_dc vdd_node 0.5
vanalog vdd_node vdd_ip 0
vlogic vdd_node vdd_logic 0
vexcite vdd_node vdd_bridge 0
vreference vref_src 0 {vref}
rreference vref_src vref_ip 200

* bridge of four 5 kohm arms, imbalance stepped with the input in mV
vinput input_mv 0 pwl($INPUT_PWL)
rb1 vdd_bridge bridge_p r={5k*(1 - v(input_mv)*1m/vdd)}
rb2 bridge_p 0 r={5k*(1 + v(input_mv)*1m/vdd)}
rb3 vdd_bridge bridge_n r={5k*(1 + v(input_mv)*1m/vdd)}
rb4 bridge_n 0 r={5k*(1 - v(input_mv)*1m/vdd)}

* logic outputs as the sequencer drives them
* Clock edges fall at 32.25 ns + k 62.5 ns as in the harness. Reset is released at edge 272 and every
* 1792 clocks after it. Both controls start to move $CONTROL_DELAY after their edge with 1 ns slopes,
* which puts the buffered release 2.25 ns after the edge, where the harness's logic puts it.
vreset reset_drv 0 pulse({vdd} 0 {32.25n + 272*62.5n + $CONTROL_DELAY} 1n 1n {96u - 1n} 112u)
vzero zero_drv 0 pwl($ZERO_PWL)
xbuf_zero zero_drv 0 0 vdd_logic vdd_logic zero_ip sky130_fd_sc_hd__buf_2
xbuf_reset reset_drv 0 0 vdd_logic vdd_logic reset_ip sky130_fd_sc_hd__buf_2
xbuf_comp comp_ip 0 0 vdd_logic vdd_logic comp_buf sky130_fd_sc_hd__buf_2

* swap and slow low, as the logic holds them in the default mode
vswap swap_ip 0 0
vslow slow_ip 0 0
xdut vdd_ip 0 vref_ip bridge_p bridge_n zero_ip swap_ip reset_ip comp_ip slow_ip bidstep_analog

* reset asserted in the operating point, as the logic holds it while rst_n is low
.ic v(reset_ip)={vdd}

* KLU factors the matrix of the extracted analog in about 60% of the time of ngspice's default
* solver; at tt the model's INL read 0.14275 LSB against 0.14286 and its fine INL 0.5688 fine LSB
* against 0.5692 (bench model, signoff sim, against the CI run with the default solver)
.options klu

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
save v(vdd_ip) v(reset_ip) v(zero_ip) v(comp_ip) v(comp_buf) v(xdut.out_p) v(xdut.out_n) v($RAMP_NODE) v($PEDESTAL_NODE) v($FIRST_STAGE_X) v($FIRST_STAGE_Y)
* The comp edge wanders by 15 ns from step to step with the default truncation tolerance and a
* 20 ns step. A tolerance of 1 in place of 7 keeps it within 1.5 ns and tracks a 2 ns step's INL to
* 0.002 LSB, at a third of the CPU time of a fixed 5 ns step.
option trtol=1
tran 20n $STOP_TIME 0 20n

meas tran supply avg v(vdd_ip) from=1u to=2u
let half = supply/2
let preamp = v(xdut.out_p) - v(xdut.out_n)
let ramp = v($RAMP_NODE) - v($PEDESTAL_NODE)
let balance = v($FIRST_STAGE_Y) - v($FIRST_STAGE_X)
wrdata $RAMP_FILE ramp

* each step from its release, the discarded step too
* A failed meas keeps its old value, so each one starts from a sentinel that stops the run.
let step = 0
dowhile step < $STEPS
  let edge = 32.25n + (272 + step*1792)*62.5n
  let from = edge - 0.5u
  let release = -1
  meas tran release when v(reset_ip)=$&half fall=1 td=$&from
  if release < edge
    echo "error: no release of reset near $&edge s in step $&step"
    quit 1
  end
  let settled = release - 0.1u
  meas tran preamp_settled find preamp at=$&settled
  let decision = -1
  meas tran decision when balance=0 fall=1 td=$&release
  let comp_edge = -1
  meas tran comp_edge when v(comp_ip)=$&half rise=1 td=$&release
  let buffer_edge = -1
  meas tran buffer_edge when v(comp_buf)=$&half rise=1 td=$&release
  if decision < release
    echo "error: the comparator's first stage does not balance in step $&step"
    quit 1
  end
  if comp_edge < decision
    echo "error: comp does not rise after the decision in step $&step"
    quit 1
  end
  if buffer_edge < decision
    echo "error: the buffered comp does not rise in step $&step"
    quit 1
  end
  meas tran preamp_decision find preamp at=$&decision
  meas tran level find ramp at=$&decision

  set name = "step_$&step"
  let {$name}_release_delay = release - edge
  let {$name}_release = release
  let {$name}_preamp_settled = preamp_settled
  let {$name}_preamp_decision = preamp_decision
  let {$name}_level = level
  let {$name}_decision_time = decision - release
  let {$name}_comp_time = comp_edge - release
  let {$name}_buffer_time = buffer_edge - release
  print {$name}_release_delay {$name}_release {$name}_preamp_settled {$name}_preamp_decision {$name}_level {$name}_decision_time {$name}_comp_time {$name}_buffer_time
  let step = step + 1
end
.endc
.end
