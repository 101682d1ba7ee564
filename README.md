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
                └─────▲─────┘ in_n └────▲────┘ out_n │  ramp 8 pF, 40 nA        │          │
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

Every figure below comes from the schematic (hand-written SPICE with junction
areas and estimated wire loads), simulated in ngspice with the logic
co-simulated where the bench converts. All of them were made by one CI run,
the sign-off of `make test` on a clean clone (`signoff run
signoff/bidstep.toml`, table in `build/signoff/bidstep/spec/table.md`). The
core is not drawn yet, so no figure comes from an extracted layout.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| function_tt, function: code at +4 mV | 76.8 to 179.2 LSB | 129 | 162 | 101 |
| residual_offset: largest \|code\| at 0 mV, first two conversions | ≤ 1 LSB | 1 | 1 | 1 |
| gain: code(+3 mV) − code(−3 mV) | 115.2 to 268.8 LSB | 193 | 243 | 151 |
| supply_ripple: shift of the code at 0 mV | ≤ 1 LSB | 0 | 0 | 0 |
| power: analog power from VDD | ≤ 200 uW | 98.3 | | |
| raw_offset: 30 samples, least to greatest | ±3 mV | −0.83 to 0.96 | −0.88 to 1.02 | −0.82 to 0.93 |
| noise: after the difference, estimate from `.noise` | ≤ 16 uV | 10.7 | 9.6 | 12.8 |
| noise_stretch | ≤ 10 uV (stretch) | 10.7 | 9.6 | 12.8 |
| vtoi_stability: phase margin | ≥ 45° | 70.1 | 74.1 | 67.7 |
| bias_startup: 1 us supply ramp | ≤ 20 us | 5.5 | 8.0 | 4.3 |
| bias_startup: 1 ms supply ramp | ≤ 20 us | 0 | 0 | 0 |

The rows of the model (inl, model_agreement) and of the logic's bench and
flow are not built yet and stand in `signoff/pending`. The first conversion
after enable reads 1 at 0 mV at every corner and the second reads 0. One whole
conversion (the discarded step and both steps, 340 us) took 84 s of CPU
in a `signoff sim` of bench convert at tt, and the whole CI run took 609 s on
8 cores (3669 s of CPU).

## Blocks

| cell | file | ports |
|---|---|---|
| input_mux | spice/input_mux.spice | vdd vss bridge_p bridge_n in_p in_n zero |
| preamp | spice/preamp.spice | vdd vss in_p in_n out_p out_n ipre |
| bias | spice/bias.spice | vdd vss vset ipre icmp iramp |
| slope_core | spice/slope_core.spice with ramp.spice, pedestal.spice, comparator.spice | vdd vss vref out_p out_n iramp icmp reset vset comp |
| bidstep_analog | spice/bidstep_analog.spice, the analog top level | vdd vss vref bridge_p bridge_n zero reset comp |
| bidstep_logic | rtl/bidstep_logic.sv | clk rst_n enable comp zero reset code[11:0] ready overrange |

## Timing

| quantity | value |
|---|---|
| step | 256 reset clocks, then 1536 count clocks |
| conversion | 2 steps, 3584 clocks, 224 us |
| ramp | 40 nA into 8 pF from the reset tap, 5 mV/us |
| pedestal | 240 mV above the reset level, count 768 at zero input |
| LSB | 31.25 uV at the input |

``zero`` is high for every clock of step 1 and low for every clock of step 2,
and changes only on the clock edge that asserts ``reset``. Every step runs all
1536 count clocks whatever the crossing, so the ramp dumps the same charge into
the divider in every step. After ``rst_n`` or a low ``enable`` the logic runs
one discarded step with the bridge connected, so the first conversion starts
from the same state as every later one. ``ready`` pulses for one clock when
``code`` is new, and ``overrange`` is set when a step sees no crossing in 1536
counts or sees ``comp`` high at its first count.

The ramp mirror's gate is filtered with a 120 us time constant, so after
power-up the ramp current needs about 0.6 ms before both steps of a
conversion see the same slope. Conversions started earlier can read off.

## Use

The tools are ngspice 45 with ``d_cosim``, Icarus Verilog, Verilator, Python
with pytest, the sky130A PDK under ``$PDK_ROOT`` and ``signoff``.

```
make          # builds the logic and runs one conversion at +4 mV, typical corner, and prints the code
make test     # pytest, then the whole sign-off, signoff run signoff/bidstep.toml
```

``.ci/run`` installs what is missing and runs ``make test``.

## Sign-off

``signoff`` is a tool that the project needs. It simulates every bench in
``signoff/bidstep.toml`` at the typical, slow and fast corners, with 30 fixed
mismatch samples where a row asks for them, and holds every figure to the
specification's limits in ``signoff/bidstep.limits.toml``, an equal copy of the
locked file. Only its last line ``SIGNOFF PASS`` is a sign-off. Until then
every row that is not met or not built stands in ``signoff/pending`` with its
reason, and the verdict is ``SIGNOFF OPEN``.

## Benches

| bench | prints | rows |
|---|---|---|
| convert | code_fs, the code at +4 mV | function_tt, function |
| zero | offset_lsb, ripple_shift_lsb, step_shift_lsb | residual_offset, supply_ripple |
| gain | span_lsb | gain |
| power | power_uw over one conversion | power |
| raw_offset | offset_mv, DC, 30 samples a corner | raw_offset |
| noise | noise_uv and its parts, an estimate from ``.noise`` | noise, noise_stretch |
| vtoi_loop | phase_margin_deg | vtoi_stability |
| startup | start_us for 1 us and 1 ms supply ramps | bias_startup |

The whole-circuit benches (convert, zero, gain, power) run ``bidstep_analog``
with the logic as ``d_cosim``, through kit buffer cells
(sky130_fd_sc_hd__buf_2, as transistors) on ``zero``, ``reset`` and ``comp``.
The bridge is four 5 kΩ arms from the supply, the 16 MHz clock has 2 ns edges
behind 50 Ω, and vref comes through 200 Ω. Block benches that are not
part of the sign-off are ``bias_block``, ``preamp_block``, ``ramp_block`` and
``comparator_transfer``.

doc/design_review.rst holds the review of the plan, and doc/design_notes.rst
the design failures met and their fixes.
