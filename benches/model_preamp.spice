bidstep model characterisation: preamp transfer, raw offset and noise on the analog top level
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/spice/bidstep_top.spice
.param vin_mv=0
.param imbalance={vin_mv*1m/vdd}

* supply, reference and bridge as in the converter harness
vsupply supply_dc 0 {vdd}
rsupply supply_dc vdd_node 0.5
vanalog vdd_node vdd_ip 0
vlogic vdd_node vdd_logic 0
vexcite vdd_node vdd_bridge 0
vreference vref_src 0 {vref}
rreference vref_src vref_ip 200

* bridge, noiseless because the figure is the converter's own noise
* vsig only carries the .noise input and is 0 V otherwise.
rb1 vdd_bridge bridge_arm {5k*(1-imbalance)} noisy=0
rb2 bridge_arm 0 {5k*(1+imbalance)} noisy=0
rb3 vdd_bridge bridge_n {5k*(1+imbalance)} noisy=0
rb4 bridge_n 0 {5k*(1-imbalance)} noisy=0
vsig bridge_p bridge_arm dc 0 ac 1

* zero and reset from kit buffers, ramp held in reset
vzero zero_drv 0 dc 0
vreset reset_drv 0 dc {vdd}
xbuf_zero zero_drv 0 0 vdd_logic vdd_logic zero_ip sky130_fd_sc_hd__buf_2
xbuf_reset reset_drv 0 0 vdd_logic vdd_logic reset_ip sky130_fd_sc_hd__buf_2
xbuf_comp comp_ip 0 0 vdd_logic vdd_logic comp_buf sky130_fd_sc_hd__buf_2

* swap and slow low, as the logic holds them in the default mode
vswap swap_ip 0 0
vslow slow_ip 0 0
xdut vdd_ip 0 vref_ip bridge_p bridge_n zero_ip swap_ip reset_ip comp_ip slow_ip bidstep_analog

.control
set num_threads=1
set numdgt=10

* supply and bias check
op
let supply = v(vdd_ip)
let preamp_common = (v(xdut.out_p) + v(xdut.out_n))/2
print supply preamp_common
if preamp_common > supply - 0.2
  echo "error: preamp outputs at the supply, the bias did not start"
  quit 1
end

* transfer with zero low from -6 mV to 6 mV, bridge arms as the harness sets them
* Loop counters live in the const plot, because every op opens a plot of its own. The arms are
* altered from vectors, because a $& string keeps only six digits.
let supply_set = @vsupply[dc]
set supply_set = "$&supply_set"
setplot const
let point = 0
dowhile point < 25
  let vin = (point*0.5 - 6)*1m
  let imbalance = vin/$supply_set
  let low_arm = 5k*(1 - imbalance)
  let high_arm = 5k*(1 + imbalance)
  alter rb1 = low_arm
  alter rb2 = high_arm
  alter rb3 = high_arm
  alter rb4 = low_arm
  op
  set input = "preamp_in_$&point"
  set output = "preamp_out_$&point"
  let $input = vin
  let $output = v(xdut.out_p) - v(xdut.out_n)
  print $input $output
  destroy all
  setplot const
  let point = point + 1
end

* raw offset with zero high
alter rb1 = 5k
alter rb2 = 5k
alter rb3 = 5k
alter rb4 = 5k
alter vzero dc = $supply_set
op
let zero_level = v(zero_ip)
let preamp_offset = v(xdut.out_p) - v(xdut.out_n)
print zero_level preamp_offset
if zero_level < $supply_set/2
  echo "error: zero did not reach the mux"
  quit 1
end

* noise with zero low
* The two-step difference cancels what is slower than the conversion rate, so the band starts there.
alter vzero dc = 0
noise v(xdut.out_p, xdut.out_n) vsig dec 20 4464 100meg
let preamp_noise_output = onoise_total
print preamp_noise_output
.endc
.end
