bidstep model characterisation: the ramp of one step in each mode on the analog top level, for the fine mode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bidstep_top.spice
.param imbalance={10m/vdd}

* supply and reference as in the converter harness
vsupply supply_dc 0 {vdd}
rsupply supply_dc vdd_node 0.5
vanalog vdd_node vdd_ip 0
vlogic vdd_node vdd_logic 0
vexcite vdd_node vdd_bridge 0
vreference vref_src 0 {vref}
rreference vref_src vref_ip 200

* bridge at +10 mV
* The preamp then puts the comparator's balance about 100 mV above the pedestal, above every
* decision of a conversion within +-4 mV, so the ramp below it is free of the comparator's kick.
rb1 vdd_bridge bridge_p {5k*(1-imbalance)}
rb2 bridge_p 0 {5k*(1+imbalance)}
rb3 vdd_bridge bridge_n {5k*(1+imbalance)}
rb4 bridge_n 0 {5k*(1-imbalance)}

* controls as the sequencer drives them
* Step 1 in the default mode is released at edge 272 and ends at edge 1808, where reset rises and
* slow follows it. Step 2 is released 256 clocks later and counts 6144 clocks.
vreset reset_drv 0 pwl(0 {vdd} $RELEASE_1 {vdd} {$RELEASE_1 + 1n} 0 $END_1 0 {$END_1 + 1n} {vdd} $RELEASE_2 {vdd} {$RELEASE_2 + 1n} 0)
vslow slow_drv 0 pwl(0 0 $END_1 0 {$END_1 + 1n} {vdd})
vzero zero_drv 0 0
xbuf_zero zero_drv 0 0 vdd_logic vdd_logic zero_ip sky130_fd_sc_hd__buf_2
xbuf_reset reset_drv 0 0 vdd_logic vdd_logic reset_ip sky130_fd_sc_hd__buf_2
xbuf_slow slow_drv 0 0 vdd_logic vdd_logic slow_ip sky130_fd_sc_hd__buf_2

* swap low, as the logic holds it outside chop mode
vswap swap_ip 0 0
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
save v(vdd_ip) v(reset_ip) v(slow_ip) v(comp_ip) v($RAMP_NODE) v($PEDESTAL_NODE) v($FIRST_STAGE_X) v($FIRST_STAGE_Y)
option trtol=1
tran 20n $STOP_TIME 0 20n

meas tran supply avg v(vdd_ip) from=1u to=2u
let half = supply/2
let ramp = v($RAMP_NODE) - v($PEDESTAL_NODE)
let balance = v($FIRST_STAGE_Y) - v($FIRST_STAGE_X)
wrdata $RAMP_FILE ramp

* slow must be low through step 1 and high through step 2
meas tran slow_1 find v(slow_ip) at=$RELEASE_1
meas tran slow_2 find v(slow_ip) at=$RELEASE_2
if slow_1 > half or slow_2 < half
  echo "error: slow is not low in step 1 and high in step 2"
  quit 1
end

* each step from its release
* A failed meas keeps its old value, so each one starts from a sentinel that stops the run.
let step = 1
dowhile step <= 2
  if step = 1
    let edge = $RELEASE_1
  else
    let edge = $RELEASE_2
  end
  let from = edge - 0.5u
  let release = -1
  meas tran release when v(reset_ip)=$&half fall=1 td=$&from
  if release < edge
    echo "error: no release of reset near $&edge s in step $&step"
    quit 1
  end
  let decision = -1
  meas tran decision when balance=0 fall=1 td=$&release
  let comp_edge = -1
  meas tran comp_edge when v(comp_ip)=$&half rise=1 td=$&release
  if decision < release
    echo "error: the comparator's first stage does not balance in step $&step"
    quit 1
  end
  if comp_edge < decision
    echo "error: comp does not rise after the decision in step $&step"
    quit 1
  end
  meas tran level find ramp at=$&decision

  set name = "step_$&step"
  let {$name}_release = release
  let {$name}_level = level
  let {$name}_decision_time = decision - release
  let {$name}_comp_time = comp_edge - release
  print {$name}_release {$name}_level {$name}_decision_time {$name}_comp_time
  let step = step + 1
end
.endc
.end
