# bidstep

bidstep is an 8-bit single-slope converter IP in SKY130 for a wireless strain
and pressure sensor. It converts a ±4 mV Wheatstone-bridge output to a signed
count of 31.25 uV steps at 4464 conversions a second, from a 16 MHz clock and
a 1.2 V reference, on a 1.62 V to 1.98 V supply from −40 °C to 85 °C.

Each conversion takes two steps through the same input mux, preamp, pedestal,
ramp and comparator. In step 1 the mux shorts the preamp inputs at the bridge
midpoint and the counter gives code1. In step 2 the bridge is connected and
the counter gives code2. The output is code2 − code1, so the offsets of the
preamp and comparator, the comparator's delay and every disturbance that
repeats in both steps cancel and nothing is trimmed. The two-step technique
follows the voltage-to-code converter of *Analog signal processor for
Wheatstone-bridge sensor readout: pre-amplifier and voltage-to-code
converter*, section 2.3.

```
 VDD ──┬──────────────────────────────────────────────── vdd
       │ bridge (4 × 5 kΩ)
   bridge_p ─┐  ┌───────────┐ in_p ┌─────────┐ out_p ┌──────────────────────────┐
             ├──┤ input_mux ├──────┤ preamp  ├───────┤ slope_core               │
   bridge_n ─┘  │ 5 TG      ├──────┤ gain 10 ├───────┤  comparator (DDA)       ├── comp ──┐
                └─────▲─────┘ in_n └────▲────┘ out_n │  ramp 8.8 pF, 43 nA      │          │
                      │ zero            │ ipre       │  pedestal divider        │          │
   vref ──────────────┼───────────┬─────┴──────┐icmp │                          │          │
                      │           │ bias       ├─────┤ vset, iramp, reset       │          │
                      │           │ β-mult, V→I├─────┤                          │          │
                      │           └────────────┘     └────────────▲─────────────┘          │
                 ┌────┴───────────────────────────────────────────┴──────────────────────┴──┐
   clk 16 MHz ───┤ bidstep_logic: sequencer, counter, synchroniser, subtractor              ├── code[11:0], ready, overrange
                 └────────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below was made by one CI run, ``.ci/run`` on a clean clone with
an empty HOME, on 8 cores. Its ``make test`` runs ``signoff run`` on the
configuration of each drawn block and then on ``signoff/bidstep.toml``
(tables in ``build/signoff/*/spec/table.md``). The netlist column says what
was simulated. "Extracted" means input_mux, preamp, bias and slope_core each
as Magic extracts it from its layout (capacitance only), with estimated wire
loads on the nets between the blocks and kit buffer cells
(sky130_fd_sc_hd__buf_2, from the kit's SPICE netlist) on ``zero``,
``swap``, ``reset`` and ``comp``. The sign-off's own table calls these rows "met on
the schematic", because the kit buffers have no extracted layout. The raw
offset and noise benches hold the comparator's ramp input, so they run the
extracted mux, preamp and bias with the core's three parts as schematic
("extracted, core schematic"). The drawn comparator's first stage has a
wider band than the schematic's, so the noise rows understate the drawn
circuit (datasheet, section Noise). The V-to-I loop bench opens the loop inside
the bias, so it runs the bias's two halves as schematic with the extracted
preamp and core as their loads ("bias schematic").

| row | limit | netlist | tt | ss | ff |
|---|---|---|---|---|---|
| function_tt, function: code at +4 mV | 76.8 to 179.2 LSB | extracted | 130 | 162 | 102 |
| residual_offset: largest \|code\| at 0 mV, first two conversions | ≤ 1 LSB | extracted | 0 | 0 | 0 |
| analog residual of the first and second conversion, not a row | | extracted | −0.13, −0.03 | −0.13, −0.04 | −0.12, −0.03 |
| gain: code(+3 mV) − code(−3 mV) | 115.2 to 268.8 LSB | extracted | 195 | 244 | 154 |
| supply_ripple: shift of the code at 0 mV, larger of 1 MHz and 1.00446 MHz | ≤ 1 LSB | extracted | 0 | 0 | 0 |
| power: analog power from VDD, over the 0 mV conversion | ≤ 200 uW | extracted | 98.7 | | |
| raw_offset: 30 samples, least to greatest | ±3 mV | extracted, core schematic | −0.60 to 1.24 | −0.67 to 1.26 | −0.57 to 1.23 |
| noise: after the difference, estimate from ``.noise`` | ≤ 16 uV | extracted, core schematic, which understates the drawn comparator | 8.00 | 7.39 | 9.27 |
| noise_stretch | ≤ 10 uV (stretch) | extracted, core schematic; missed at ff with the drawn comparator | 8.00 | 7.39 | 9.27 |
| the ramp's window and capacitance in the noise estimate, not a row | | extracted core | 47.8 us, 8.77 pF | 61.0 us, 9.78 pF | 37.4 us, 7.82 pF |
| vtoi_stability: phase margin | ≥ 45° | bias schematic | 70.2 | 74.2 | 67.8 |
| bias_startup: 1 us supply ramp | ≤ 20 us | extracted bias, preamp and core | 5.9 | 7.3 | 4.6 |
| bias_startup: 1 ms supply ramp | ≤ 20 us | extracted bias, preamp and core | 0 | 0 | 0 |
| inl: INL over ±4 mV | ≤ 1 LSB | model, from extracted | 0.143 | 0.203 | 0.104 |
| inl_stretch | ≤ 0.5 LSB (stretch) | model, from extracted | 0.143 | 0.203 | 0.104 |
| model_agreement: largest \|model code − transistor code\| at −3, 0 and +3 mV | ≤ 1 LSB | model and extracted | 0 | 1 | 0 |
| agreement_fraction, the project's own: unquantised counts, largest difference | goal ≤ 0.25 LSB | model and extracted | 0.091 | 0.116 | 0.067 |
| agreement_even, the project's own: difference of the even parts | goal ≤ 0.25 LSB | model and extracted | 0.028 | 0.016 | 0.030 |
| chop_residual, the project's own: chop mode, analog residual of the first pair at 0 mV | ≤ 0.05 LSB | extracted | | 0.047 | |
| chop_function, the project's own: chop mode, code at +4 mV of the pair after the bridge steps | 76.8 to 179.2 LSB | extracted | | 162.5 | |
| chop_model, the project's own: chop mode, model's code at +4 mV | 76.8 to 179.2 LSB | model, from extracted | 130.0 | 162.5 | 102.5 |
| chop_noise, the project's own: chop mode, noise after the pair, estimate from ``.noise`` | goal ≤ 7.5 uV | extracted, core schematic, which understates the drawn comparator | 5.73 | 5.29 | 6.63 |
| fine_function, the project's own: fine mode, code at +4 mV of the first conversion after one discarded step | 307.2 to 716.8 fine LSB | extracted | | 649 | |
| fine_model, the project's own: fine mode, model's code at +4 mV | 307.2 to 716.8 fine LSB | model, from extracted | 519 | 648 | 408 |
| fine_inl, the project's own: fine mode, INL over ±4 mV on the model | ≤ 1 fine LSB | model, from extracted; the model understates the bow, and on the transistors the INL at ss is above 1 fine LSB | 0.569 | 0.891 | 0.409 |
| fine_noise, the project's own: fine mode, noise after the difference, estimate from ``.noise`` | ≤ 1 fine LSB (stretch) | extracted, core schematic, which understates the drawn comparator | 1.17 | 1.13 | 1.30 (missed) |
| fine_noise_chop, the project's own: fine mode with chop, after the pair | ≤ 1 fine LSB (stretch) | extracted, core schematic, which understates the drawn comparator | 0.85 | 0.82 | 0.93 |

Each drawn block's own configuration simulates one row on the block alone,
extracted, fed by the other blocks as schematic:

| configuration | row | limit | tt | ss | ff |
|---|---|---|---|---|---|
| signoff/slope_core.toml | core_count: clocks from release to flip at zero input | 314 to 1222 | 826.9 | 1061.0 | 639.9 |
| signoff/preamp.toml | preamp_gain, the project's own | 8 to 12 | 10.04 | 9.83 | 10.12 |
| signoff/bias.toml | iramp, the project's own | 875 to 1375 nA | 1094.0 | 960.2 | 1258.8 |
| signoff/input_mux.toml | mux_ron, the project's own | ≤ 2000 Ω | 112.7 | 1604.4 | 44.1 |

The logic's rows have no simulation corner: the testbench runs the RTL, and
the flow times the routed logic itself at the kit's slow (ss, 100 °C, 1.60 V)
and fast (ff, −40 °C, 1.95 V) Liberty corners with a 5% derate.

| row | limit | netlist | figure | slow | fast |
|---|---|---|---|---|---|
| logic_bench: failed checks of the logic testbench | 0 | RTL in Icarus | 0 | | |
| logic_setup_slack | ≥ 0 ns | routed logic | 45.77 ns | 45.77 ns | 48.69 ns |
| logic_hold_slack | ≥ 0 ns | routed logic | 0.156 ns | 0.627 ns | 0.156 ns |
| logic_route: routing violations | 0 | routed logic | 0 | | |

The routed logic takes 6,279 um² of standard cells (882 cells, taps
included) in a core of 17,964 um² and a die of 20,428 um², from the flow
bench's own metrics; the fine mode's wider counter and window added 108
cells.

The analog residual is step 2's count from the ramp's release to the
comparator's flip less step 1's, in counts with fractions, from the flip
times. It stays within 0.14 LSB at every corner, so a code of ±1 at 0 mV
comes only from where the two flips fall between clock edges. Bench zero
runs its two clean conversions and then one under each ripple in one
transient, each ripple on for its own conversion only. Ripple of 20 mVpp at
1.00446 MHz, whose phases at the two crossings are opposite, moves the
analog residual from the second clean conversion's by 0.28, 0.07 and
0.12 LSB at tt, ss and ff. At 1 MHz, with the same phase at both crossings,
it moves by 0.07, 0.03 and 0.00 LSB. These ripple figures depend on the
simulator's integration by a few hundredths of an LSB (design notes, section
Digital clock in the converter benches). The model agreement of 1 at ss is a
rounding: at +3 mV the transistors give 121.47 counts and the model 121.35,
which fall on either side of a code's edge.

The raw offset's 30 samples span −0.67 to 1.26 mV at their widest, against
−0.53 to 1.15 mV in the run before the ramp was split. No device of the
preamp or the comparator changed; the ramp's added devices change the
netlist over which the fixed seeds draw (design notes, section Ramp current
divided by four for fine mode), and this was not traced further.

The chop rows run on the whole extracted converter at ss alone, where the
counts are the most and the headroom the least. ``make chop`` runs the same
bench at tt and ff, and ``make chop-mismatch`` over six fixed mismatch
samples at ss, outside CI, with every block extracted:

| run | analog residual of the first pair | code at +4 mV |
|---|---|---|
| make chop, tt | 0.048 LSB | 130.0 |
| make chop, ff | void: the run reported a time reversal of the co-simulated logic (it printed 0.0488 LSB) | (102.5) |
| make chop-mismatch, ss, six samples, before the ramp's split and the digital clock | 0.046 to 0.051 LSB, three samples above 0.05 | 153.0 to 166.5 |

The first pair after ``enable`` keeps half the difference between the
residuals of its two conversions while the ramp mirror's gate settles
(design notes, section First pair after enable).

Every configuration ended in ``SIGNOFF PASS``. ``signoff/pending`` holds no
row of the sign-off; it holds one open item of the project's own, the CPU
that the fine mode added (section CPU).

### CPU

The same CI run took 2182 s of wall time and 176.1 CPU minutes (``time
.ci/run``: 10436.6 s user and 132.2 s system) on 8 cores (AMD EPYC, one
thread a core). ``make test`` times each ``signoff run`` with bash's
``time`` (user and system, with every process it waited for):

| configuration | CPU minutes | wall |
|---|---|---|
| signoff/slope_core.toml | 1.8 | 51 s |
| signoff/preamp.toml | 0.6 | 19 s |
| signoff/bias.toml | 0.3 | 6 s |
| signoff/input_mux.toml | 0.8 | 22 s |
| signoff/bidstep.toml | 169.5 | 1884 s |

The tools, the build and pytest took the remaining 3.1 CPU minutes. Each
bench prints its own CPU seconds (section Benches), and ``make cpu-table``
sums them for each bench and corner, mismatch samples and swept supply ramps
included. From that run, in CPU minutes (the output of ``make cpu-table``,
sorted by CPU, with notes in brackets):

| bench | tt | ss | ff | all |
|---|---|---|---|---|
| bidstep: transfer (with the model's characterisation) | 25.8 | 26.4 | 26.4 | 78.6 |
| bidstep: zero | 10.8 | 10.2 | 10.8 | 31.8 |
| bidstep: model, fault preamp_load_long | 5.0 | 5.6 | 4.9 | 15.4 |
| bidstep: raw_offset (30 samples) | 4.4 | 8.1 | 2.2 | 14.7 |
| bidstep: fine (ss only) | | 8.9 | | 8.9 |
| bidstep: chop (ss only) | | 7.7 | | 7.7 |
| bidstep: noise | 1.2 | 2.5 | 1.1 | 4.8 |
| bidstep: flow (no corner) | 3.7 | | | 3.7 |
| input_mux: mux_resistance | 0.2 | 0.3 | 0.1 | 0.6 |
| bidstep: startup (1 us and 1 ms supply ramps) | 0.2 | 0.2 | 0.2 | 0.5 |
| bidstep: logic (no corner) | 0.5 | | | 0.5 |
| slope_core: core | 0.2 | 0.2 | 0.2 | 0.5 |
| bidstep: logic, fault chop_sign_dropped | 0.4 | | | 0.4 |
| bidstep: logic, fault fine_wrap | 0.4 | | | 0.4 |
| bidstep: logic, fault logic_operands_swapped | 0.4 | | | 0.4 |
| bidstep: startup, fault bias_no_kick | 0.1 | 0.1 | 0.1 | 0.4 |
| bias: bias_current | 0.0 | 0.0 | 0.0 | 0.1 |
| bidstep: vtoi_loop | 0.0 | 0.0 | 0.0 | 0.1 |
| preamp: preamp_gain | 0.0 | 0.1 | 0.0 | 0.1 |
| bidstep: model | 0.0 | 0.0 | 0.0 | 0.0 |
| all benches | | | | 169.6 |

The last CI run before the fine mode took 126.7 CPU minutes, so the fine
mode added 49.4, against at most 25 that its plan allows; the whole run
stays within 180. The ramp's split output made every simulation of the
extracted core about 1.7 times as costly (192 transistors in the core in
place of 84), which the converter benches' digital clock more than took
back (bench zero 31.8 minutes against 33.8, bench chop 7.7 against 10.7).
What is left is the model's characterisation (about 7.5 minutes a corner in
place of 3.5, with bench model_slow, and again in the fault
preamp_load_long), bench raw_offset (14.7 against 5.1, whose operating
points step through the 80 new mirror units in weak inversion), bench fine
(8.9) and bench noise (4.8 against 1.6). Machine load moves these figures:
the same characterisation at tt took 357 s in a ``signoff sim`` of bench
model on a less loaded machine, against 439 s in this run. The
attempts and the next steps are in the design notes, section CPU of the
fine mode.

Benches model and transfer need the same model characterisation at each
corner, so they share it: the first to ask runs it, and the other waits for
it or finds its parameters ready. In this run bench transfer asked first at
every corner, so its minutes hold the characterisation (439 to 462 s of CPU a
corner) and bench model's hold only the INL computation. The planted fault preamp_load_long
changes the netlist, so its bench model characterises afresh. The rest of
the sign-off's time is its own checks (DRC, LVS and extraction of each
block) and the fault runs' rebuilds. What each earlier change to the benches
saved is in the design notes, section CPU of the sign-off for two cores.

Two runs are kept outside CI, each with every block extracted (its
cells.spice lists input_mux, preamp, bias and slope_core as extracted by
Magic). The fine mode's make targets are recorded in the design notes,
section Fine mode's model and benches. ``make powerup`` at ss converts 0 mV
after a 10 us supply ramp. On the present circuit it fails, stopping at
587 us with a time step too small under the KLU solver that the converter
harness selects. A hand run of its deck with ngspice's default solver ran
through, and its conversions ending 0.80 to 1.92 ms after the ramp starts
read −120, −32, −9, −3, 0 and 0, with the analog residual below 0.5 LSB from
the one ending at 1.92 ms (section Timing, and design notes, section
Documents against the drawn circuit). ``make crossings`` runs each block's
shortest bench at the crossings of the ranges; before the ramp's output was
split, and not since, every row was met, in 25.5 minutes of wall time
(design notes, section Crossings run with every block drawn).

## Blocks

Every analog block is hand-written SPICE, drawn by a Magic script of its own
and signed off as a drawn block by a configuration of its own. The
converter's benches simulate each one as extracted from its layout.

| cell | schematic | layout script | configuration | ports |
|---|---|---|---|---|
| input_mux | spice/input_mux.spice | layout/input_mux.tcl | signoff/input_mux.toml | vdd vss bridge_p bridge_n in_p in_n zero swap |
| preamp | spice/preamp.spice | layout/preamp.tcl | signoff/preamp.toml | vdd vss in_p in_n out_p out_n ipre |
| bias | spice/bias.spice | layout/bias.tcl | signoff/bias.toml | vdd vss vset ipre icmp iramp |
| slope_core | spice/slope_core.spice with ramp.spice, pedestal.spice, comparator.spice | layout/slope_core.tcl with comparator.tcl, ramp.tcl, pedestal.tcl | signoff/slope_core.toml | vdd vss vref out_p out_n iramp icmp reset vset comp slow |
| bidstep_analog | spice/bidstep_top.spice, the analog top level, and spice/bidstep_analog.spice, which includes it with every cell | | signoff/bidstep.toml | vdd vss vref bridge_p bridge_n zero swap reset comp |
| bidstep_logic | rtl/bidstep_logic.sv | OpenROAD flow, flow/ | signoff/bidstep.toml | clk rst_n enable comp chop fine zero reset code[11:0] ready overrange swap slow |

``bidstep_analog`` is not drawn as one cell. Its estimated wire loads in
``spice/bidstep_top.spice`` sit only on the nets between the blocks, where
an integrator's routing will be, and they are estimates.

## Layout

Each block is drawn by a Tcl script run in Magic (``make layout``), which
places the kit's device generators, draws the wires between them with the
placement helpers of ``layout/draw.tcl`` and writes
``build/layout/BLOCK.gds``. Every block lies inside one p-tap guard ring,
and every port is a metal pin in the block's top cell. The pictures in
``doc/`` are made from the built GDS by ``make picture``
(``layout/picture.py``).

| block | size | area (``BLOCK.area_um2`` of its sign-off) |
|---|---|---|
| slope_core | 431.8 × 367.2 um | 158,557 um² |
| preamp | 210.9 × 148.8 um | 31,388 um² |
| bias | 121.9 × 130.9 um | 15,954 um² |
| input_mux | 20.5 × 54.4 um | 1,114 um² |
| all four | | 207,013 um² |

### slope_core

![slope_core layout](doc/slope_core_layout.png)

The core's three parts are subcells drawn by ``layout/comparator.tcl``,
``layout/ramp.tcl`` and ``layout/pedestal.tcl``. The pedestal divider lies
below a routing channel that carries one metal1 track a net, and the
comparator and the ramp, turned by 180°, lie above it. The ramp's mirror
output array reaches back over the comparator. Every port is a metal1 pin at
the channel's left or right end.

| part | size | matching |
|---|---|---|
| comparator | 228 × 88 um | pairs A and B each as A B B A halves in one row with end dummies; tails and cascodes in common-centroid rows with end dummies; mirror loads interleaved in their own n-well ring |
| ramp | 354 × 217 um | 16 ramp MIM units as a 4 × 4 array inside a ring of 20 dummies; mirror input units in one column; the 80 output units in ten columns of ten, each branch in two columns placed symmetrically about the centre (columns 1 + b and 8 − b for branch b), every unit in its own well and in the same orientation, a dummy column at each end; each branch's cascode and two switches stacked in one well over its second column; gate filter resistors and capacitors away from the comparator |
| pedestal | 336 × 109 um | ten divider units side by side with a dummy at each end, under the first of twelve columns of 25 um MIM units (48 units) |

### preamp

![preamp layout](doc/preamp_layout.png)

| part | matching |
|---|---|
| input pair | one row A B B A B A A B of units of w = 32 with four fingers (A in_p, B in_n), a dummy at each end and a p-tap column in every gap; four metal2 tracks (src_p, src_n, out_n, out_p) cross every unit |
| degeneration | xrs1 and xrs2 side by side, symmetric about the pair's centre |
| loads | each load as two series units of 72.75 um, stripes D A B A B D |
| tail mirror | one row, dummy, six units, the diode, six units, dummy |
| 24 pF | 4 × 4 checkerboard of 27.4 um MIM units, the two halves with their plates swapped; out_p on the top plates of one half and out_n of the other |

Fingers of 32 um keep the extracted pair at 32 devices, because Magic
extracts every finger as a device of its own (design notes, section Run time
of the drawn preamp).

### bias

![bias layout](doc/bias_layout.png)

| part | matching |
|---|---|
| β-multiplier | the eight K-side units xn2a to xn2h four each side of xn1, between dummies, in one row with the start-up pull-down, the kick device and the sink mirror |
| PMOS mirror | the units of xpa, xpb, xppre and xpcmp in one row between dummies, their cascodes in the row below in the same order, in one n-well with an n-tap ring |
| V-to-I | the resistor string xrv0 to xrv3 as four equal units side by side with a dummy at each end; the OTA's pair in its own well on its tail, its mirrors between dummies; the 20 × 20 um compensation MIM beside the string |

Rows are stacked with routing channels between them. Each terminal drops on
metal2 to a metal1 track in the channel above or below it, and nets that
reach several channels join on metal2 risers in the side margins. The
script stops before it writes any GDS when metal2 of two nets comes within
0.3 um.

### input_mux

![input_mux layout](doc/input_mux_layout.png)

The mux is drawn mirror-symmetric about its centre line, so that bridge_p,
in_p and their switches are the mirror image of bridge_n, in_n and theirs.
Each row holds five separate switch devices, straight_p, cross_p, short,
cross_n and straight_n, each PMOS finger straight above its NMOS finger and
every device with an odd number of fingers, so both of its terminals see the
same junctions. Metal2 straps over each row carry the four signal nets, and
metal3 risers in the gaps between the switches link the rows, so that the
straight and cross paths and in_p and in_n cross the same nets over the same
lengths. Each NMOS gate line runs over the middle of its own switch. The
cross gates' driver sits right of the centre line and the straight gates'
driver is its mirror image; the swap inverter beside it is the one part that
is not mirrored. The extraction couples 5.39 fF from ``cross_on`` and
5.23 fF from ``straight_on`` to each input, and in_p and in_n match within
0.1%.

## Timing

| quantity | value |
|---|---|
| step | 256 reset clocks, then 1536 count clocks |
| conversion | 2 steps, 3584 clocks, 224 us |
| ramp | 43 nA into the 8.8 pF of the extracted ramp node from the reset tap, 5 mV/us |
| pedestal | 240 mV above the reset level, count 768 at zero input plus about 60 counts of comparator delay |
| LSB | 31.25 uV at the input |

``zero`` is high for every clock of step 1 and low for every clock of step 2,
and changes only on the clock edge that asserts ``reset``. Every step runs all
1536 count clocks whatever the crossing, so the ramp dumps the same charge into
the divider in every step. After ``rst_n`` or a low ``enable`` the logic runs
one discarded step with the bridge connected, so the first conversion starts
from the same state as every later one. ``ready`` pulses for one clock when
``code`` is new, and ``overrange`` is set when a step sees no crossing in 1536
counts or sees ``comp`` high at its first count.

The ramp mirror's gate is filtered with a 120 us time constant. At power-up
the filter capacitor, which returns to vdd, holds the mirror off, so the ramp
current settles over many steps. Conversions that end less than 1.7 ms after
the supply ramp starts read off (−120, −32, −9 and −3 LSB at 0 mV at ss, every
block extracted), and must be discarded. The one that ends at 1.69 ms reads 0
but still has an analog residual of −0.80 LSB, and the residual is below
0.5 LSB only from the one that ends at 1.92 ms.

## Modes

With ``chop`` high the converter runs a global chop. The logic toggles a
polarity at the start of every conversion and raises ``swap`` for the
conversions with polarity 1, and in their step 2 the input mux connects the
bridge reversed. Everything behind the mux enters the difference D(n) with
the same sign in both polarities while the signal changes sign, so the
logic's output, the pair's mean (S(n) + S(n−1))/2 with S(n) = ±D(n), keeps
the signal and cancels what repeats from one conversion to the next. A
change of ``chop`` while enabled ends the conversion in progress without
``ready`` and restarts with one discarded step.

| mux switches | on when |
|---|---|
| straight (bridge_p to in_p, bridge_n to in_n) | ``zero`` or not ``swap`` |
| cross (bridge_p to in_n, bridge_n to in_p) | ``zero`` or ``swap`` |
| short (in_p to in_n) | ``zero`` |

| quantity | default mode | chop mode |
|---|---|---|
| ``code`` | D(n) in LSB | S(n) + S(n−1) in half LSB, one bit below the binary point, saturated at +2047 and −2048 |
| first ``ready`` after ``enable``, ``rst_n`` or a change of ``chop`` | 336 us | 560 us, after the first full pair |
| rate | 4464 S/s | 4464 S/s, each pair overlapping the one before |
| code at +4 mV, ss (CI run, extracted) | 162 | 162.5 |
| analog residual at 0 mV, ss, first conversion or first pair (CI run, extracted) | −0.13 LSB (−0.04 LSB for the second) | 0.047 LSB |
| noise, estimate from ``.noise``, tt / ss / ff (CI run, comparator as schematic, which understates the drawn one) | 8.00 / 7.39 / 9.27 uV | 5.73 / 5.29 / 6.63 uV |

The datasheet's section Chop mode has the rest of its figures, and the design
notes the choice of the half-LSB bit and the first pair's residual.

With ``fine`` high each step counts 6144 clocks in place of 1536 and the
logic raises ``slow``, which steers three of the ramp mirror's four equal
output branches to vss, so the ramp runs at a quarter of its slope and the
LSB is 7.8125 uV: ±4 mV reads about ±512. The mirror's input, its filtered
gate and its current stay the same in both modes, so a change of mode leaves
no settling behind (finding F2 of the design review). ``fine`` is sampled at
the start of each conversion like ``chop``, a change while enabled restarts
with one discarded step, and the two modes combine. ``code`` saturates at
+2047 and −2048 with ``overrange`` when a fine difference or a chopped fine
sum does not fit (F3).

| mode | ``fine``, ``chop`` | rate | LSB at the input | first ``ready`` after a start | noise at tt, estimate from ``.noise`` (CI run, comparator as schematic, which understates the drawn one) |
|---|---|---|---|---|---|
| default | 0, 0 | 4464 S/s | 31.25 uV | 336 us | 8.00 uV, 0.26 LSB |
| chop | 0, 1 | 4464 S/s | 31.25 uV, code in half LSB | 560 us | 5.73 uV, 0.18 LSB |
| fine | 1, 0 | 1250 S/s | 7.8125 uV | 1.2 ms | 9.14 uV, 1.17 fine LSB |
| fine with chop | 1, 1 | 1250 S/s | 7.8125 uV, code in half fine LSB | 2.0 ms | 6.61 uV, 0.85 fine LSB |

At +4 mV the fine mode reads 649 at ss on the whole extracted converter
(row fine_function, CI run) and 519 and 410 at tt and ff (``make fine``);
the model reads 519, 648 and 408, with an INL of 0.57, 0.89 and 0.41 fine
LSB (rows fine_model and fine_inl). Its first conversion at 0 mV reads 0, 1
and 0 (``make fine-zero``). The INL figures are the model's, and the model
understates the fine mode's bow. On the transistors the fine mode's INL at
ss is above 1 fine LSB. Without chop the noise estimate is 1.13 to
1.30 fine LSB rms, above one step; with chop it is 0.82 to 0.93 fine LSB
(stretch rows fine_noise and fine_noise_chop, comparator as schematic,
which understates the drawn one). The fine mode costs 108 cells
of logic and the ramp's split output, 80 mirror units in place of 5.

The datasheet's section Fine mode has the rest of its figures. Power-down of
the plan is not built.

## Use

The tools are ngspice 45 with ``d_cosim``, Icarus Verilog, Magic,
Netgen, KLayout with its Python module, Python with pytest, the sky130A PDK
under ``$PDK_ROOT``, the OpenROAD flow scripts in ``$FLOW_HOME`` (with Yosys
and OpenROAD) and ``signoff``. ``make plots`` alone also needs matplotlib.

```
make            # builds the logic and every block's layout, runs one conversion at +4 mV, typical corner, and prints the code
make test       # pytest, then the whole sign-off of each block's configuration and of signoff/bidstep.toml, each timed
make cpu-table  # after make test: each bench's CPU minutes at each corner
make layout     # every block's GDS alone
make picture    # the layout pictures in doc/
make powerup    # outside CI: conversions at 0 mV after a 10 us supply ramp, at ss (fails as it stands, section Results)
make chop       # outside CI: bench chop at tt and ff
make chop-mismatch  # outside CI: bench chop at ss over six mismatch samples
make fine       # outside CI: the fine mode's code at +4 mV at tt and ff
make fine-zero  # outside CI: the fine mode's first conversion at 0 mV at tt, ss and ff
make fine-agreement  # outside CI: the model against fine conversions at -3 and +3 mV at tt
make fine-switch     # outside CI: the conversions after fine rises and falls, at ss
make crossings  # outside CI: the block benches at the four crossings
make linearity  # outside CI: the model's transfer and INL at tt, ss and ff, in build/linearity
make flow       # the logic through the stock OpenROAD flow, as bench flow runs it, in build/flow
make plots      # outside CI, needs matplotlib: the datasheet's plots from the last make test and make linearity
```

``.ci/run`` installs what is missing and runs ``make test``.

## Sign-off

``signoff`` is a tool that the project needs. Each drawn block has a
configuration of kind analog that checks its DRC, LVS and extraction and
simulates one row on the extracted block alone at the typical, slow and
fast corners:

| configuration | row | limit | bench |
|---|---|---|---|
| signoff/slope_core.toml | core_count: clocks from release to flip with equal preamp outputs | 314 to 1222 (the specification's, locked in ``signoff/slope_core.limits.toml``) | core |
| signoff/preamp.toml | preamp_gain: differential DC gain from the bridge around 0 mV, the project's own | 8 to 12 | preamp_gain |
| signoff/bias.toml | iramp: the V-to-I output current into the ramp mirror's input, the project's own | 875 to 1375 nA | bias_current |
| signoff/input_mux.toml | mux_ron: worst on-resistance of the straight switches with swap low and the cross switches with swap high, zero low, the project's own | ≤ 2000 Ω | mux_resistance |

``signoff/bidstep.toml`` simulates every bench of the converter at the same
corners, with every block extracted and 30 fixed mismatch samples where a
row asks for them, and holds every figure to the specification's limits in
``signoff/bidstep.limits.toml``. Both limits files are equal copies of the
locked ones. Beside them, ``signoff/bidstep.toml`` holds the project's own
stretch rows agreement_fraction and agreement_even, each gated by a
``[[goal]]`` at 0.25 LSB (a goal bounds only figures of rows), the chop
mode's rows chop_residual, chop_function and chop_model, its stretch row
chop_noise gated by a goal at 7.5 uV, the fine mode's rows fine_function,
fine_model and fine_inl, its stretch rows fine_noise and fine_noise_chop (in
fine LSB, max 1), and the planted faults. Only the last line ``SIGNOFF PASS`` of a run is a sign-off.
Until then every row that is not met or not built stands in
``signoff/pending`` with its reason, and the verdict is ``SIGNOFF OPEN``.

## Benches

| bench | prints | rows |
|---|---|---|
| transfer | code_fs (the code at +4 mV), span_lsb (code(+3 mV) − code(−3 mV)), power_uw over the 0 mV conversion, agree_lsb, fraction_error_lsb and even_error_lsb: four conversions in parallel and the model characterised at the same corner (the characterisation shared with bench model) | function_tt, function, gain, power, model_agreement, and the own rows agreement_fraction and agreement_even with their goals |
| zero | offset_lsb, the analog residual of both clean conversions, ripple_shift_lsb at 1 MHz and 1.00446 MHz, step_shift_lsb, all in one transient of four conversions | residual_offset, supply_ripple |
| raw_offset | offset_mv, DC, by a 16-step bisection of the input to a 0.61 uV bracket, 30 samples a corner | raw_offset |
| chop | residual_lsb, the first pair's analog residual at 0 mV in chop mode, and code_lsb, the code at +4 mV of the pair after the bridge steps, in one transient of four conversions at ss | chop_residual, chop_function |
| fine | code_fs, the fine mode's code at +4 mV of the first conversion after one discarded step, at ss (``benches/fine_bench.py``, ``--inputs`` and ``--model`` for the runs of ``benches/extra_runs.toml``) | fine_function |
| noise | noise_uv and its parts, an estimate from ``.noise``, with the ramp's window and capacitance from a transient of the extracted core; chop_uv and its parts after the pair of chop mode; bridge_uv and bridge_chop_uv, the bridge's own noise; fine_noise_lsb and fine_chop_lsb, the same in fine mode in fine LSB, with the held mirror's current noise in slow mode and the window scaled by the two currents | noise, noise_stretch, chop_noise and its goal, fine_noise, fine_noise_chop |
| vtoi_loop | phase_margin_deg | vtoi_stability |
| startup | start_us for 1 us and 1 ms supply ramps | bias_startup |
| core (slope_core.toml) | count_zero, clocks from release to flip with equal preamp outputs | core_count |
| preamp_gain (preamp.toml) | gain and out_cm, from ±1 mV at the bridge through the mux | preamp_gain |
| bias_current (bias.toml) | iramp_na, ipre_ua and icmp_ua after a 1 us supply ramp | iramp |
| mux_resistance (input_mux.toml) | ron_ohm, the worst of four paths, with ron_straight_ohm, ron_cross_ohm and their difference | mux_ron |
| logic | failures, the failed checks of the logic testbench in Icarus | logic_bench |
| flow | setup_slack_ns, hold_slack_ns, route_violations, cell_area_um2 and core_area_um2 of the routed logic | logic_setup_slack, logic_hold_slack, logic_route |
| model | inl_lsb, chop_code_lsb, fine_code, fine_inl_lsb, split_ratio and the model's main figures, from its characterisation at the corner | inl, inl_stretch, chop_model, fine_model, fine_inl |

Every bench also prints ``cpu_s``, its CPU seconds (user and system): a deck
runs ``benches/cpu_seconds.sh`` last, which reads its ngspice process's times,
and a command bench reads its own and its children's. ``make cpu-table``
turns those of the last ``make test`` into the table of section CPU.

The whole-circuit benches (transfer, zero, chop, fine, and convert of ``make``) run
``bidstep_analog`` with the logic in Icarus through ``d_cosim``, through kit buffer cells
(sky130_fd_sc_hd__buf_2, as transistors) on ``zero``, ``swap``, ``reset`` and ``comp``.
The bridge is four 5 kΩ arms from the supply, the 16 MHz clock is a digital
oscillator that reaches the logic alone, and vref comes through 200 Ω. Their
transients take steps of at most 5 ns and ngspice's KLU solver (design notes,
section Digital clock in the converter benches). Their operating point has ``reset``
asserted, as the logic holds it while ``rst_n`` is low. Supply ripple comes
from up to two square sources with 2 ns edges in series with the supply, each
gated on for a whole number of cycles, so that one transient holds clean
conversions and conversions under ripple. Two sources in series with the
bridge's outputs step it by a set voltage at a set time (bench chop), and
the bench's ``chop`` level reaches the logic with the other inputs. The raw offset and
noise benches hold the comparator's ramp input, so they place the core's
three parts as schematic, with the extracted mux, preamp and bias; the noise
bench also runs the extracted core, with a bias and preamp of its own,
through one step for the ramp's window and capacitance. The V-to-I
loop bench must open the loop inside the bias, so it places the bias's two
halves as schematic, with the extracted preamp and core as its loads; the
start-up bench runs the extracted bias. Each block's own bench feeds it from
the other blocks as schematic. The core bench feeds
the core from the preamp with a balanced bridge, the bias as schematic, vref
through 200 Ω and reset from a kit buffer. Block benches that are not part of
the sign-off are ``bias_block``, ``preamp_block``, ``ramp_block`` (``--at slow=1`` runs it in slow mode, over a fine step of 6144 counts),
``comparator_transfer``, ``powerup``, ``mux_charge`` (the kick of zero's
fall on the preamp's inputs in both swap states) and ``convert`` (one
conversion at +4 mV for ``make``), listed with the crossings and the chop
runs in ``benches/extra_runs.toml``.

The logic bench (``benches/logic_bench.py``) compiles ``benches/logic_tb.sv``
with the RTL in Icarus and runs it around three models of the analog, in which
the comparator flips a set number of clocks after the ramp's release. The flip
comes at the zero-input count plus the gain times the input and the raw
offset, with a seeded jitter of 0.1 counts rms. An input below the reset level
holds ``comp`` high through reset, and ``comp`` stays high for 56 clocks of
comparator delay into the next reset.

| model | gain (counts/mV) | count at zero input | raw offset | seed |
|---|---|---|---|---|
| typical | 31.75 | 827.5 | +1 mV | 1 |
| slow | 40.0 | 1063.2 | −1 mV | 2 |
| fast | 25.0 | 636.7 | −1 mV | 3 |

The gains are the codes at +4 mV of row function divided by 4, and the counts
those of row core_count, from a CI run before the preamp, bias and mux were
drawn; the drawn blocks moved them by less than 2%, and the logic bench needs
only figures of the right size. Each model runs 85 conversions, which include −4 mV to +4 mV in 0.5 mV steps,
±6 mV, 16 seeded inputs within ±30 mV, flips at both ends of the count window,
and step 1 outside it at either end. In chop mode the model's bridge step
sees the input reversed while ``swap`` is high, with a residual of its own
added to the bridge step alone. The chop cases hold pairs of unequal inputs,
a large residual that must cancel, chopped sums past either end of the code
(saturated, with ``overrange``), a bridge step out of the window, which must
raise ``overrange`` in both pairs that hold it, ``chop`` changed in step 2
both ways and in the reset clocks of step 1, ``enable`` dropped and ``rst_n``
asserted between clock edges in chop mode. In fine mode each model has a
gain and a count at zero input of its own (127 counts/mV and 3142 counts for
the typical one), and the fine cases hold codes at ±4 mV and 1.75 mV, flips
at both ends of the 6144-count window, differences of 2415 either way with
both steps in the window (saturated, with ``overrange``), ``fine`` changed in
step 2 both ways, with ``chop`` at the same edge and in the reset clocks of
step 1, ``rst_n`` asserted in a fine conversion, fine pairs in chop mode and
chopped fine sums past either end. The testbench checks on every clock that
``zero`` is low in the discarded step after ``rst_n`` or ``enable`` and high
for the whole of step 1, that ``zero`` changes only on the edge that asserts
``reset``, that ``reset`` lasts 256 clocks and the count 1536, and that
``ready`` pulses once a conversion, from the first full pair on in chop
mode. ``swap`` must be low outside chop mode and in the discarded step, and
follow the polarity in chop mode; ``slow`` must follow the fine level
sampled at the start of the conversion, and the count must last 6144 clocks
in fine mode. At each ``ready`` the code must equal the
difference of the two counts that the flips give, or in chop mode the sum of
the pair with each difference's sign taken out, and overrange must be set
exactly when a step sees no crossing or ``comp`` high at its first count, or
a chopped sum does not fit. Each
code must also lie within 2 LSB of the gain times the input. ``rst_n`` is
asserted at power-up and between clock edges in step 1 and in step 2, and
``enable`` is dropped once in step 2. From the power-up reset on, any unknown
or floating output fails. A compile failure, a time-out after 300 conversion
times of the default mode, or a run that prints no failure count makes the
bench exit non-zero. Each model runs 99 conversions.

The flow bench (``flow/run.sh``, also ``make flow``) runs the stock OpenROAD
flow in ``$FLOW_HOME`` on sky130hd for ``bidstep_logic`` at 16 MHz, with
``flow/config.mk`` and ``flow/constraint.sdc``. The flow repairs and reports
at the kit's slow (ss, 100 °C, 1.60 V) and fast (ff, −40 °C, 1.95 V) Liberty
corners, and the SDC derates every delay by 5% (late 1.05, early 0.95).
``comp`` is a false path, because only the two-stage synchroniser takes it,
and the release of ``rst_n`` is timed as recovery and removal against
``clk``. ``flow/flow_report.py`` reads the worst slack of each corner and the
routing violations from the flow's own metrics, and a missing report or key
fails the bench.

## Model

``model/bidstep_model`` is a Python model of one conversion, on the standard
library alone. Its parameters come from three decks that ``characterise`` runs at
the corner of the sign-off through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, so the core is the extracted one. All three run
``bidstep_analog`` as instance ``xdut`` on the harness's supply, reference and
bridge, with ``zero``, ``reset`` and ``comp`` through kit buffers.

| deck | runs | gives |
|---|---|---|
| benches/model_preamp.spice | op at zero low from −6 mV to +6 mV in 0.5 mV steps, op at zero high, ``.noise`` from 4464 Hz, ramp held in reset | preamp transfer table, raw offset, input-referred noise |
| benches/model_core.spice | three transients, each of a discarded step, a step at zero high and four or five steps at zero low, the bridge stepped from −6 mV to +6 mV in 1 mV steps, reset timed as the logic times it | comparator level and delay tables, ramp at the decision, first-step lag, release delay |
| benches/model_slow.spice | one transient at +10 mV: a step in the default mode, then ``slow`` raised and a step of 6144 counts in slow mode | each step's ramp − pedestal fitted as a quadratic from −80 mV to 50 mV below the balance, the split ratio, the slope's change over the window, the comparator's delay in slow mode |

In each step the preamp's output is the transfer table at the bridge input, or
the raw offset when ``zero`` is high. The comparator decides when ramp −
pedestal reaches the level table at that output, where its first stage
balances (node x equal to node y), and ``comp`` rises after the delay table.
The ramp reaches a level at the time since release given by start + slope·t +
curvature·t². The logic counts from the clock edge that releases reset to the
first edge at or after the buffered ``comp`` edge, plus one clock for the
two-stage synchroniser, and a count at or below 0 or at 1536 sets overrange.
The code is count2 − count1. Both tables hold at least nine points over ±4 mV
and are interpolated linearly. Noise is off unless asked for, and is then
drawn from a seeded generator at the input-referred level of the ``.noise``
run, once a step.

The ramp's start, slope and curvature are fitted to the decision points of
the steps at zero low, not to the free ramp. Node y starts to fall about 10 us
before the first stage balances, and through pair B it pulls the ramp down by
about 0.5 mV (1.9 counts at tt) by the time of the decision. The free ramp's
own fit stays in the parameter file as a check. Step 1 of the first
conversion after enable follows a single discarded step while the ramp
mirror's gate filter is still settling, and it decides about 0.2 counts later
than a settled step. The model applies that lag (``first_step_lag``), as the
whole-circuit benches convert, and ``Converter(parameters, settled=True)``
models continuous conversion.

INL comes from the transition level of every code within ±4 mV, found by
bisection on the model with its noise off, against the line through the first
and last transition, in LSB of that line. Bench model writes the parameter
file (``model/parameters.json`` in its run folder, every figure with its unit
and deck), ``transfer.csv`` and ``inl.csv``. The figures below are those
that bench model printed in the CI run of the results table, at tt, ss and
ff, with every block extracted. ``make linearity`` runs the same bench with
``signoff sim`` at the three corners in turn, outside CI.

``Converter(parameters, fine=True)`` models the fine mode: 6144 count
clocks and a ramp of its own, the model's ramp stretched level by level by
the ratio of the times that bench model_slow's slow and default steps take
to reach each level, and the comparator's delay in slow mode. It is settled,
because ``slow`` leaves the mirror's gate where it was. When bench model_slow
cannot run, the parameters keep the default mode, say why the fine mode is
missing, and bench model prints the default mode's figures alone, so that
the fine rows read no value and fail (design notes, section Fine mode's
model and benches).

| figure | tt | ss | ff |
|---|---|---|---|
| inl_lsb (row inl ≤ 1, inl_stretch ≤ 0.5) | 0.143 | 0.203 | 0.104 |
| gain, counts/mV of the endpoint line | 32.47 | 40.55 | 25.62 |
| preamp gain at 0 mV | 10.037 | 9.829 | 10.121 |
| ramp slope, linear term of the fit to the decision points, mV/us | 4.991 | 3.906 | 6.387 |
| code at +4 mV | 130 | 162 | 102 |
| count at zero input, release to buffered comp | 826.3 | 1059.3 | 639.5 |
| first-step lag, counts | 0.21 | 0.23 | 0.19 |
| characterisation CPU time, 5 ngspice runs | 439 s | 462 s | 453 s |
| code at +4 mV in chop mode, settled pair (row chop_model) | 130.0 | 162.5 | 102.5 |
| fine mode: code at +4 mV (row fine_model) | 519 | 648 | 408 |
| fine mode: INL over ±4 mV in fine LSB (row fine_inl ≤ 1) | 0.569 | 0.891 | 0.409 |
| fine mode: gain, counts/mV of the endpoint line | 129.8 | 162.2 | 102.3 |
| fine mode: count at zero input | 3304.9 | 4244.5 | 2553.0 |
| split ratio, slow mode's ramp slope over the default's (bench model_slow) | 0.2502 | 0.2501 | 0.2503 |
| slope change over the slow step's fitted window | 0.22% | 0.30% | 0.18% |
| fine ramp slope, mV/us | 1.249 | 0.975 | 1.599 |
| fine mode with chop: the settled pair's mean at +4 mV, fine LSB | 519 | 649 | 409 |

The fine model's INL at ss, 0.89 fine LSB, is 0.22 LSB of the default
mode, against the default mode's 0.20 LSB at the same corner.

## Planted faults

| fault | patch | caught by |
|---|---|---|
| the bias start-up kick device left out of the schematic and the layout script | tests/faults/bias_no_kick.patch | row bias_startup |
| one ramp capacitor unit's top plate left unconnected in the layout script | tests/faults/ramp_unit_floating.patch | LVS of slope_core |
| one unit of the preamp's in_p side wired with its drains to the out_p track in the layout script | tests/faults/preamp_finger_swapped.patch | LVS of preamp |
| the subtraction's operands swapped in the logic | tests/faults/logic_operands_swapped.patch | row logic_bench |
| the sign of polarity 1 left out of the chopped result in the logic | tests/faults/logic_chop_sign_dropped.patch | row logic_bench |
| both preamp loads 310 um long in place of 145.5 um, in the schematic and the layout script | tests/faults/preamp_load_long.patch | row inl, bench model |
| the code's fit check confined to chopped sums, so that a fine difference of 2415 wraps to −1681 without ``overrange`` | tests/faults/logic_fine_wrap.patch | row logic_bench |

Each patch is applied by ``signoff run`` to a copy of the project, whose
named check must then fail. A circuit fault in a drawn block must be made in
its layout script too, because the converter's benches simulate the
extraction, and LVS of the patched copy must still match. The layout faults
are rebuilt by their entry's ``make`` target.

In the CI run of the results table, LVS of slope_core on the patched copy
found seven MIM capacitors in the layout against six in the schematic and the
floating top plate, and LVS of preamp found the swapped unit's drain on
out_p. With the kick device gone, row bias_startup read 9999 us (no start)
at ss after both the 1 us and the 1 ms supply ramp, while tt and ff still
started (9.4 and 4.7 us after the 1 us ramp), and row logic_bench read 517
failed checks with the operands swapped, 225 with the chop's sign left out
and 18 with the fine difference's fit check confined to chopped sums. With
the long loads on the extracted preamp, row inl read 0.906, 4.42 and 1.001
LSB at tt, ss and ff, so the fault is caught at ss and, by 0.001 LSB, at ff;
before the ramp's split it read 1.003, 4.43 and 0.902.

doc/design_review.rst holds the review of the plan, and doc/design_notes.rst
the design failures met and their fixes.
