raw offset of mux, preamp and comparator
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/input_mux.spice
.include ../spice/preamp.spice
.include ../spice/bias.spice
.include ../spice/ramp.spice
.include ../spice/pedestal.spice
.include ../spice/comparator.spice
.param vdd=1.8 vref=1.2

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 200

* bridge, balanced, input in series with one output
rtop_p vdd arm_p 5k
rbot_p arm_p 0 5k
rtop_n vdd bridge_n 5k
rbot_n bridge_n 0 5k
vin bridge_p arm_p 0

* step 2, ramp held in reset
vzero zero_source 0 0
rzero zero_source zero 1k
vreset reset_source 0 {vdd}
rreset reset_source reset 1k

* bias with meters on the preamp and comparator currents
xbias vdd 0 vset ipre_bias icmp_bias iramp bias
vipre ipre_bias ipre 0
vicmp icmp_bias icmp 0

* device under test
* The ramp only loads the bias here. The comparator's ramp input sits on the pedestal tap.
xmux vdd 0 bridge_p bridge_n in_p in_n zero 0 input_mux
xpre vdd 0 in_p in_n out_p out_n ipre preamp
xdivider vref 0 vset reset_level pedestal pedestal
xramp vdd 0 iramp reset reset_level ramp 0 ramp
xcomp vdd 0 out_p out_n pedestal pedestal icmp comp comparator

* KLU: a sample at ss took 14.1 s of CPU against 17.9 s with ngspice's default solver and read
* the same offset (hand run of the CI run's deck)
.options klu

.control
set num_threads=1
save v(comp) v(vdd) i(vipre) i(vicmp)

* ends of the search
* The comparator's output is high below its balance and low above it. Each operating point
* after an alter starts from the one before, so a step costs a fraction of a sweep point.
alter vin dc=-20m
op
let half = v(vdd)/2
set half = $&half
let ipre_ua = i(vipre)*1e6
let icmp_ua = i(vicmp)*1e6
print ipre_ua icmp_ua
* A stale or missing balance must not reach offset_mv, so the run stops before any figure is printed.
if ipre_ua < 1
  echo "error: preamp bias below 1 uA, bias did not start"
  quit 1
end
if icmp_ua < 1
  echo "error: comparator bias below 1 uA, bias did not start"
  quit 1
end
if v(comp) < $half
  echo "error: comparator output low at -20 mV, expected high"
  quit 1
end
alter vin dc=20m
op
if v(comp) > $half
  echo "error: comparator output high at +20 mV, expected low"
  quit 1
end

* bisection on the bridge input
* Sixteen halvings of the 40 mV bracket leave 0.61 uV.
set low = -0.02
set top = 0.02
repeat 16
  let middle = ($low + $top)/2
  set middle = $&middle
  alter vin dc = $middle
  op
  if v(comp) > $half
    set low = $middle
  else
    set top = $middle
  end
end

* balance within the last bracket
alter vin dc = $low
op
if v(comp) < $half
  echo "error: comparator output low at the bracket's lower end"
  quit 1
end
alter vin dc = $top
op
if v(comp) > $half
  echo "error: comparator output high at the bracket's upper end"
  quit 1
end
let offset_mv = ($low + $top)/2*1e3
let bracket_uv = ($top - $low)*1e6
print offset_mv bracket_uv
* CPU seconds of this run, for the README's table
shell $ROOT/benches/cpu_seconds.sh
.endc
.end
