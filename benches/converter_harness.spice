* whole-circuit harness shared by the conversion benches
* The including deck supplies the bidstep_analog top level and its cells.

.param vin_mv=0 powerup_us=0 chop=0 fine=0 fine_toggle=1 fine_return=2
.param step_mv=0 step_start=1
.param ripple1_mv=0 ripple1_hz=1meg ripple1_start=1 ripple1_cycles=1
.param ripple2_mv=0 ripple2_hz=1meg ripple2_start=1 ripple2_cycles=1
.param imbalance={vin_mv*1m/vdd}

* supply with up to two windows of square ripple, each gated on for a whole number of cycles
* A positive powerup_us ramps supply and reference from zero and holds rst_n low through the ramp.
* A window's default start of 1 s lies after every run, so it sets no breakpoints in it.
vsupply supply_dc 0 pwl(0 {powerup_us > 0 ? 0 : vdd} {max(powerup_us, 1m)*1u} {vdd})
xripple1 supply_mid supply_dc gated_ripple mv={ripple1_mv} hz={ripple1_hz} start={ripple1_start} cycles={ripple1_cycles}
xripple2 supply_rip supply_mid gated_ripple mv={ripple2_mv} hz={ripple2_hz} start={ripple2_start} cycles={ripple2_cycles}
rsupply supply_rip vdd_node 0.5
vanalog vdd_node vdd_ip 0
vlogic vdd_node vdd_logic 0
vexcite vdd_node vdd_bridge 0

* bridge of four 5 kohm arms
rb1 vdd_bridge arm_p {5k*(1-imbalance)}
rb2 arm_p 0 {5k*(1+imbalance)}
rb3 vdd_bridge arm_n {5k*(1+imbalance)}
rb4 arm_n 0 {5k*(1-imbalance)}

* a step of the bridge's output by step_mv at step_start, in 1 us, as sources in series with its arms
vstep_p bridge_p arm_p pwl(0 0 {step_start} 0 {step_start+1u} {step_mv*0.5m})
vstep_n bridge_n arm_n pwl(0 0 {step_start} 0 {step_start+1u} {-step_mv*0.5m})

* reference through its source impedance
vreference vref_src 0 pwl(0 {powerup_us > 0 ? 0 : vref} {max(powerup_us, 1m)*1u} {vref})
rreference vref_src vref_ip 200

* 16 MHz clock, a digital oscillator that rises at 31.25 ns and every 62.5 ns after
* The clock reaches the logic alone and drives nothing analog, so it stays digital. An analog
* pulse through an input bridge made the solver resolve every edge, about 23 points a clock
* period. The decks' transients take at most 5 ns a step instead: a digital edge costs the analog
* one point at its time, and a step that the solver rejects after the co-simulated logic has
* taken an edge leaves the logic ahead of the analog, which Icarus reports as a time reversal.
* 5 ns steps gave no such report in the CI run's benches where 10 and 20 ns did, but make chop
* at ff still gave one; such a run fails (design notes, section Digital clock in the converter
* benches).
vclock_rate clock_rate 0 0
aclock clock_rate clk clock16
.model clock16 d_osc(cntl_array=[-1 1] freq_array=[16meg 16meg] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)

* KLU factors the converter's matrix in about 60% of the time of ngspice's default solver,
* and a conversion's count difference came out the same to four digits (it breaks .noise,
* which no deck with this harness runs)
.options klu

* reset, enable and mode from the bench
vrstn rstn_src 0 pwl(0 0 {powerup_us*1u + 0.5u} 0 {powerup_us*1u + 0.502u} {vdd})
venable enable_src 0 pwl(0 0 {powerup_us*1u + 1u} 0 {powerup_us*1u + 1.002u} {vdd})
vchop chop_src 0 {chop > 0 ? vdd : 0}

* fine from its level at the start, turned over at fine_toggle and back at fine_return
* The defaults of 1 s and 2 s lie after every run, so they set no breakpoints in it.
vfine fine_src 0 pwl(0 {fine > 0 ? vdd : 0} {fine_toggle} {fine > 0 ? vdd : 0} {fine_toggle + 2n} {fine > 0 ? 0 : vdd}
+ {fine_return} {fine > 0 ? 0 : vdd} {fine_return + 2n} {fine > 0 ? vdd : 0})

* converter
xdut vdd_ip 0 vref_ip bridge_p bridge_n zero_ip swap_ip reset_ip comp_ip slow_ip bidstep_analog

* reset asserted in the operating point
* The co-simulated logic sends its first outputs at the first clock edge, so the operating
* point would have reset low and the ramp at the supply, although rst_n is low. The ramp's
* discharge at t = 0 would then kick the mirror's filtered gate, and the divider would miss
* the mirror current, both of which settle over several steps with the gate filter's 120 us.
.ic v(reset_ip)={powerup_us > 0 ? 0 : vdd}

* kit buffers between the logic and the converter
xbuf_zero zero_drv 0 0 vdd_logic vdd_logic zero_ip sky130_fd_sc_hd__buf_2
xbuf_reset reset_drv 0 0 vdd_logic vdd_logic reset_ip sky130_fd_sc_hd__buf_2
xbuf_swap swap_drv 0 0 vdd_logic vdd_logic swap_ip sky130_fd_sc_hd__buf_2
xbuf_slow slow_drv 0 0 vdd_logic vdd_logic slow_ip sky130_fd_sc_hd__buf_2
xbuf_comp comp_ip 0 0 vdd_logic vdd_logic comp_buf sky130_fd_sc_hd__buf_2

* logic
ain [rstn_src enable_src comp_buf chop_src fine_src] [rst_n enable comp chop fine] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
alogic [clk rst_n enable comp chop fine] [zero reset c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ready over swap slow] bidstep_logic
aout [zero reset swap slow] [zero_drv reset_drv swap_drv slow_drv] from_logic
aread [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 ready over] [b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 ready_v over_v] to_probe
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model to_probe dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* mv peak to peak of square ripple with 2 ns edges, from start for a whole number of cycles
* The square runs from 0 to mv, and a step of -mv/2 for the same window centres it on zero,
* so that the supply sits at its DC value outside the window.
.subckt gated_ripple plus minus mv=0 hz=1meg start=1 cycles=1
vsquare plus mid pulse(0 {mv*1m} {start} 2n 2n {0.5/hz-2n} {1/hz} {cycles})
vcentre mid minus pwl(0 0 {start} 0 {start+2n} {-mv*0.5m} {start+cycles/hz} {-mv*0.5m} {start+cycles/hz+2n} 0)
.ends
