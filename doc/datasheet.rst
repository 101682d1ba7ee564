bidstep datasheet
=================

bidstep converts the output of a Wheatstone-bridge sensor, ±4 mV full scale,
into a signed 12-bit code of nominally 31.25 uV steps, 4464 times a second. It
is a single-slope converter that converts every sample twice. In step 1 the
input mux shorts the preamp inputs at the bridge midpoint and the counter
gives count1. In step 2 the bridge is connected and the counter gives count2.
The code is count2 − count1, so the offsets of the preamp and the comparator,
the comparator's delay and every disturbance that repeats in both steps
cancel without trimming.

The IP has two parts. ``bidstep_analog`` holds the input mux, the preamp
(gain 10), the bias and the slope core (ramp, pedestal divider and
comparator). ``bidstep_logic`` holds the sequencer, the counter with its
comparator synchroniser, and the subtractor. The logic drives ``zero`` and
``reset`` of the analog part, and takes ``comp`` back.

Figures in this datasheet come from the runs named beside them. The plots
are made by ``doc/plots.py`` (``make plots``) from the output of the CI run;
the layout pictures by ``layout/picture.py`` from
the GDS built in CI. "CI run" is
``signoff run`` of ``signoff/bidstep.toml`` in the project's CI, whose
whole-circuit benches simulate every analog block (input mux, preamp, bias
and slope core) as extracted from its layout (capacitance only), with
estimated wire loads on the nets between the blocks and kit buffer cells on
``zero``, ``swap``, ``reset`` and ``comp``. The raw offset and noise benches hold the
comparator's ramp input, so they run the extracted mux, preamp and bias with
the slope core as schematic ("drawn front end"); the V-to-I loop bench runs
the bias's two halves as schematic, with the extracted preamp and core as
their loads. "Model" is the
project's Python model with parameters from transistor benches at the same
corner. The corners are tt (1.8 V, 27 °C), ss (1.62 V, −40 °C) and ff
(1.98 V, 85 °C). Runs at a corner have no mismatch, and the raw offset
bench adds 30 mismatch samples with fixed seeds at each corner.

Pins
----

.. list-table:: bidstep_analog
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
     - analog supply
   * - vref
     - input
     - 1.2 V
     - reference for the ramp current, the reset level and the pedestal
   * - bridge_p, bridge_n
     - input
     - about vdd/2, ±4 mV differential
     - bridge outputs, for a bridge of four 5 kΩ arms excited from vdd
   * - zero
     - input
     - CMOS, vdd
     - high shorts the preamp inputs at the bridge midpoint (step 1)
   * - reset
     - input
     - CMOS, vdd
     - high holds the ramp at the reset level
   * - comp
     - output
     - CMOS, vdd
     - rises when the ramp passes the pedestal plus the preamp's output

.. list-table:: bidstep_logic
   :header-rows: 1

   * - pin
     - direction
     - function
   * - clk
     - input
     - 16 MHz conversion clock
   * - rst_n
     - input
     - asynchronous reset, active low, released synchronously to clk
   * - enable
     - input
     - high converts continuously, low returns to idle
   * - comp
     - input
     - comparator output, asynchronous, taken by a two-stage synchroniser
   * - chop
     - input
     - high selects chop mode, timed like ``enable``. A change while enabled
       restarts with one discarded step
   * - fine
     - input
     - high selects fine mode, timed and sampled like ``chop``. A change while
       enabled restarts with one discarded step
   * - zero, reset
     - output
     - to the analog part, through a buffer of at least the drive of
       sky130_fd_sc_hd__buf_2
   * - code[11:0]
     - output
     - count2 − count1, two's complement, valid from ``ready``, saturated
       at +2047 and −2048. In chop mode the sum of the last two chopped
       results in half LSBs. In fine mode in fine LSBs (7.8125 uV)
   * - ready
     - output
     - high for one clock when ``code`` is new
   * - overrange
     - output
     - set with ``code`` when a step saw no crossing in 1536 counts (6144
       in fine mode) or saw ``comp`` high at its first count, or when the
       result does not fit the code. In chop mode also for either
       conversion of the pair
   * - swap
     - output
     - to the input mux, high reverses the bridge in step 2 of every second
       chopped conversion, through a buffer like ``zero``
   * - slow
     - output
     - to the slope core, high in fine mode quarters the ramp current,
       through a buffer like ``zero``. It changes only on the edge that
       asserts ``reset`` at the start of a discarded step, and ``rst_n``
       clears it

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - min
     - typ
     - max
   * - supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - temperature
     - −40 °C
     - 27 °C
     - 85 °C
   * - clock
     -
     - 16 MHz
     -
   * - reference vref, source resistance up to 200 Ω
     -
     - 1.2 V
     -
   * - bridge arm resistance
     -
     - 5 kΩ
     -

The benches drive vref through 200 Ω. The reference sees the pedestal
divider's string of about 200 kΩ (6 uA) and, at each ramp reset, the charge
of the 8.8 pF ramp node returned into the reset tap, up to 4 pC. The
clock in the benches has 2 ns edges behind 50 Ω.

Timing
------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - step
     - 256 reset clocks, then 1536 count clocks (112 us)
   * - conversion
     - step 1 and step 2, 3584 clocks (224 us), 4464 conversions a second
   * - first ``ready`` after ``enable`` or ``rst_n``
     - 5377 clocks (336 us), after one discarded step with the bridge
       connected
   * - first good conversion after power-up
     - conversions that end less than 1.7 ms after the supply ramp starts
       must be discarded
   * - count at zero input, release to flip
     - 826.9 (tt), 1061.0 (ss), 639.9 (ff) counts of 1536 (row core_count
       of ``signoff/slope_core.toml``, CI run, extracted core)

``zero`` is high for every clock of step 1 and low for every clock of step 2,
and changes only on the clock edge that asserts ``reset``. Every step runs all
1536 count clocks whatever the crossing, so the ramp dumps the same charge in
every step. The discarded step after ``enable`` or ``rst_n`` makes the first
conversion start from the same state as every later one.

The power-up figures come from bench powerup at ss with every block
extracted: a 10 us supply ramp, then conversions at 0 mV. ``make powerup``
itself stops at 587 us with a time step too small under the KLU solver that
the converter harness selects, so they come from a hand run of its deck with
ngspice's default solver (design notes, section Documents against the drawn
circuit). The ramp mirror's gate filter (120 us) starts with the mirror off.
The conversions that end 0.80, 1.02, 1.24 and 1.47 ms after the ramp starts
read −120, −32, −9 and −3. The one that ends at 1.69 ms reads 0, but its
analog residual is still −0.80 LSB, and the residual is below 0.5 LSB only
from the conversion that ends at 1.92 ms (−0.24 LSB). The system must ignore
codes that end less than 1.7 ms after the ramp starts, or hold ``enable``
low until then, which keeps \|code\| ≤ 1 at 0 mV.

Electrical characteristics
--------------------------

Limits are the specification's. Minimum and maximum are over tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - min
     - typ (tt)
     - max
     - source
   * - code at +4 mV
     - 76.8 to 179.2 LSB
     - 102
     - 130
     - 162
     - CI run, bench transfer, extracted
   * - gain, code(+3 mV) − code(−3 mV)
     - 115.2 to 268.8 LSB
     - 154
     - 195
     - 244
     - CI run, bench transfer, extracted
   * - residual offset, largest \|code\| at 0 mV over the first two
       conversions
     - ≤ 1 LSB
     - 0
     - 0
     - 0
     - CI run, bench zero, extracted
   * - analog residual at 0 mV, first conversion
     -
     - −0.13 LSB
     - −0.13 LSB
     - −0.12 LSB
     - CI run, bench zero, extracted
   * - code shift under 20 mVpp supply ripple, 1 MHz and 1.00446 MHz
     - ≤ 1 LSB
     - 0
     - 0
     - 0
     - CI run, bench zero, extracted
   * - raw offset before subtraction, input-referred, 30 samples a corner
     - ±3 mV
     - −0.67 mV
     -
     - 1.26 mV
     - CI run, bench raw_offset, drawn front end
   * - noise after the difference, input-referred, estimate from ``.noise``
     - ≤ 16 uV
     - 7.4 uV
     - 8.0 uV
     - 9.3 uV
     - CI run, bench noise, drawn front end, which understates the drawn
       comparator (section Noise)
   * - INL over ±4 mV
     - ≤ 1 LSB
     - 0.104 LSB
     - 0.143 LSB
     - 0.203 LSB
     - CI run, bench model, model with parameters from the extracted blocks
   * - model against transistors at −3, 0 and +3 mV
     - ≤ 1 LSB
     - 0
     - 0
     - 1
     - CI run, bench transfer, model against the extracted blocks
   * - model against transistors, unquantised counts, largest difference
     - the project's goal, ≤ 0.25 LSB
     - 0.067 LSB
     - 0.091 LSB
     - 0.116 LSB
     - CI run, bench transfer, model against the extracted blocks
   * - analog power from vdd
     - ≤ 200 uW
     -
     - 98.7 uW
     -
     - CI run, bench transfer (0 mV conversion), extracted, tt only
   * - bias start-up after a 1 us supply ramp
     - ≤ 20 us
     - 4.6 us
     - 5.9 us
     - 7.3 us
     - CI run, bench startup, extracted bias, preamp and core
   * - V-to-I loop phase margin
     - ≥ 45°
     - 67.8°
     - 70.2°
     - 74.2°
     - CI run, bench vtoi_loop, bias halves as schematic, extracted
       preamp and core

Error budget
------------

The code is ``count2 − count1``. Its errors, part by part, at tt, ss and ff.

**Offset.** The raw offset of the preamp and comparator, up to 1.26 mV at the
input over the mismatch samples (about 40 LSB), is in both steps and cancels
in the difference. What is left is the analog residual, step 2's count from
the ramp's release to the flip less step 1's, in counts with fractions:
−0.13, −0.13 and −0.12 LSB at tt, ss and ff for the first conversion after
enable and −0.03, −0.04 and −0.03 LSB for the second (CI run, bench zero,
extracted, no mismatch). The two counts are each rounded up to a clock edge, so the code
at 0 mV is the residual plus a quantisation error between −1 and +1 LSB, and
reads −1, 0 or +1 with the flips' phase against the clock.

**Gain.** The nominal gain is 32 codes per mV (31.25 uV a code). The gain
is the preamp's gain times the comparator's level slope, divided by the
ramp's slope times the 62.5 ns clock:

.. list-table:: gain parts (model, CI run, bench model, extracted)
   :header-rows: 1

   * - part
     - tt
     - ss
     - ff
   * - preamp gain at 0 mV
     - 10.037
     - 9.829
     - 10.121
   * - comparator level slope, ramp − pedestal per preamp output, as the
       endpoint gain gives it with the other two parts
     - 1.009
     - 1.007
     - 1.010
   * - ramp slope, mV/us
     - 4.991
     - 3.906
     - 6.387
   * - gain, codes per mV, of the endpoint line
     - 32.47
     - 40.55
     - 25.62
   * - gain error against 32 codes per mV
     - +1.5%
     - +26.7%
     - −19.9%

The preamp's gain is set mostly by its load and degeneration resistors and
holds within 1.8% of 10 over the corners. The ramp's current is vset, 0.4 of the reference, over a
poly resistor of 449 kΩ, scaled down by mirrors to 43 nA into the ramp's MIM capacitors, so its slope
follows the resistor and capacitor over process and temperature; it sets the
gain's spread, which the specification allows (76.8 to 179.2 codes at
+4 mV). The gain is not trimmed.

**INL.** From the model with its noise off, the largest deviation of a code's
transition from the endpoint line over ±4 mV is 0.14, 0.20 and 0.10 LSB at
tt, ss and ff (CI run, bench model, extracted). Most of it comes from the
comparator's level table: with that table made straight the INL falls to
0.05 LSB at ss. The ramp's curvature adds about 0.03 LSB and the preamp
almost nothing (design notes, section INL stretch).

.. image:: plots/linearity.png

**Noise.** Input-referred, after the difference of the two steps, an
estimate from ``.noise`` (CI run, bench noise, extracted mux, preamp and
bias with the slope core as schematic; the ramp's window and capacitance from
the same bench's transient of the extracted core):

.. list-table::
   :header-rows: 1

   * - part
     - tt
     - ss
     - ff
   * - input mux, preamp and comparator from ``.noise``, weighted by the
       two-step difference
     - 5.83 uV
     - 5.30 uV
     - 7.14 uV
   * - ramp current, integrated over the ramp's window
     - 4.54 uV
     - 4.45 uV
     - 4.76 uV
   * - kT/C of the ramp's reset
     - 3.06 uV
     - 2.61 uV
     - 3.51 uV
   * - total (row noise, ≤ 16 uV; stretch row noise_stretch ≤ 10 uV)
     - 8.00 uV
     - 7.39 uV
     - 9.27 uV
   * - the ramp's window, from its release to its crossing at zero input
     - 47.8 us
     - 61.0 us
     - 37.4 us
   * - the ramp node's capacitance, mirror current over the ramp's slope
     - 8.77 pF
     - 9.78 pF
     - 7.82 pF

.. image:: plots/noise.png

The total is the sum of the three parts in power. The ramp's part and kT/C
take the window and the capacitance from a transient of the extracted core
in the same bench at the same corner; the capacitance follows the kit's MIM
corner (high at ss, low at ff). The first part is the
largest at every corner. Its main source was the comparator's tail units,
whose noise reaches the input through the degeneration between the split
tails; the shorter degeneration of the third attempt at the stretch limit
took ff from 11.3 to 9.95 uV with the ramp's window and capacitance then
fixed at 48 us and 8 pF, and 9.47 uV with both from the circuit before the
ramp's output was split, 9.27 uV since (design notes, sections Noise stretch
attempt, Second noise stretch attempt and Third noise stretch attempt).

Bench noise runs the comparator as schematic, and the drawn comparator's
first stage has a wider band. In the extracted core the second stage's
output ``stage2`` couples 5.9 fF onto ``x``, the diode node of the first
stage's load mirror (``signoff extract`` of ``signoff/slope_core.toml``).
Through the mirror this is positive feedback onto ``y``, which works against
the 1 pF band capacitor ``xcband`` and widens the band, so the drawn first
stage passes more of its white noise into the difference. The figures above
therefore understate the drawn circuit's noise, and with the drawn
comparator the stretch limit of 10 uV is missed at ff.

Offset before and after subtraction
-----------------------------------

.. image:: plots/raw_offset.png

The raw offset is the input-referred offset of the preamp and comparator
together, before the subtraction, from the DC bench raw_offset (CI run,
extracted mux, preamp and bias with the slope core as schematic, 30 mismatch
samples a corner). It spans −0.60 to 1.24 mV at tt, −0.67 to 1.26 mV at ss
and −0.57 to 1.23 mV at ff, about 40 LSB at its largest. After the
subtraction the largest \|code\| at 0 mV over the first two conversions after
enable is 0 at tt, ss and ff (CI run, bench zero, extracted, without
mismatch). The analog residual, step 2's count from the ramp's release to the
flip less step 1's, is −0.13, −0.13 and −0.12 LSB for the first conversion
and −0.03, −0.04 and −0.03 LSB for the second. A code of ±1 at
0 mV therefore comes from where the two flips fall between clock edges, not
from the analog part.

Chop mode
---------

With ``chop`` high the converter runs a global chop. The logic toggles a
polarity at the start of every conversion, and in step 2 of each conversion
with polarity 1 it raises ``swap``, so the input mux connects the bridge
reversed. The preamp, comparator, ramp and the mux's own charge then enter
the difference D(n) = count2 − count1 with the same sign in both polarities,
while the signal changes sign. The logic forms S(n) = D(n) for polarity 0
and −D(n) for polarity 1, and the output is the mean of the last two,
(S(n) + S(n−1))/2. What is left of the residual is the part that changes
from one conversion to the next, and the even part of the transfer cancels
as well. ``chop`` is sampled at the start of each conversion. A change while
``enable`` is high ends the conversion in progress without ``ready`` and
restarts with one discarded step and a new first pair.

.. list-table::
   :header-rows: 1

   * - mux switches
     - on when
   * - straight (bridge_p to in_p, bridge_n to in_n)
     - ``zero`` or not ``swap``
   * - cross (bridge_p to in_n, bridge_n to in_p)
     - ``zero`` or ``swap``
   * - short (in_p to in_n)
     - ``zero``

.. list-table::
   :header-rows: 1

   * - quantity
     - default mode
     - chop mode
   * - ``code``
     - D(n), in LSB
     - S(n) + S(n−1), the pair's mean with one bit below the binary
       point, in half LSB (+4 mV reads about 256)
   * - range of ``code``
     - −1536 to +1536
     - −2048 to +2047, saturated, with ``overrange``
   * - ``overrange``
     - a step of the conversion without a crossing
     - a step of either conversion of the pair without a crossing, or a
       sum that does not fit
   * - first ``ready`` after ``enable``, ``rst_n`` or a change of ``chop``
     - 5377 clocks (336 us)
     - 8961 clocks (560 us), after the first full pair
   * - rate
     - 4464 S/s
     - 4464 S/s, each pair overlapping the one before
   * - noise, estimate from ``.noise``, comparator as schematic, which
       understates the drawn one (section Noise)
     - 8.0 uV at tt (7.4 to 9.3 uV)
     - 5.7 uV at tt (5.3 to 6.6 uV)

The figures below come from bench chop, one transient at ss in the CI run:
the first pair at 0 mV, then the bridge stepped to +4 mV during step 1 of the
third conversion and the pair of the third and fourth conversions. The
analog residual is the pair's (S(n) + S(n−1))/2 from the flip times, in
counts with fractions. ``make chop`` runs the same bench at tt and ff, and
``make chop-mismatch`` at ss over six mismatch samples with fixed seeds.

.. list-table::
   :header-rows: 1

   * - quantity
     - limit, the project's own
     - tt
     - ss
     - ff
     - source
   * - analog residual of the first pair at 0 mV
     - ≤ 0.05 LSB
     - 0.048
     - 0.047
     - (0.049)
     - ss CI run, bench chop; tt and ff ``make chop``, whose ff run was
       void (a time reversal of the co-simulated logic); extracted
   * - the same over six mismatch samples
     -
     -
     - 0.046 to 0.051
     -
     - ``make chop-mismatch``, before the ramp's split; extracted
   * - code at +4 mV, chop mode (default mode)
     - 76.8 to 179.2 LSB
     - 130.0 (130)
     - 162.5 (162)
     - (102.5) (102)
     - ss CI run, bench chop; tt and ff ``make chop``; default mode CI
       run, bench transfer; extracted
   * - model's code at +4 mV, chop mode
     - 76.8 to 179.2 LSB
     - 130.0
     - 162.5
     - 102.5
     - CI run, bench model, model with parameters from the extracted blocks
   * - noise after the pair, estimate from ``.noise`` (default mode)
     - goal ≤ 7.5 uV
     - 5.73 (8.00)
     - 5.29 (7.39)
     - 6.63 (9.27)
     - CI run, bench noise, drawn front end, which understates the drawn
       comparator (section Noise)
   * - the bridge's own noise, after the pair (in one conversion)
     -
     - 1.06 uV (1.50 uV)
     - 0.91 uV (1.28 uV)
     - 1.36 uV (1.92 uV)
     - CI run, bench noise, drawn front end

The first pair after ``enable`` keeps half the difference between the
residuals of its two conversions, because the ramp mirror's filtered gate
is still settling then (−0.13 and −0.03 LSB at tt), so it sits near the
limit at every corner and three of the six mismatch samples at ss read
above it. Later pairs difference conversions whose settling has decayed. A
system that needs the first pair within a few hundredths of an LSB should
discard it.

Fine mode
---------

With ``fine`` high the ramp current is divided by 4 and each step counts
6144 clocks after its 256 reset clocks, so the LSB is 7.8125 uV at the input.
``fine`` is sampled at the start of each conversion like ``chop``, and both
modes can be combined.

.. list-table::
   :header-rows: 1

   * - quantity
     - fine mode
     - fine and chop mode
   * - ``code``
     - D(n), in fine LSB (+4 mV reads about 512)
     - S(n) + S(n−1), in half fine LSB
   * - range of ``code``
     - −2048 to +2047, saturated, with ``overrange``
     - −2048 to +2047, saturated, with ``overrange``
   * - ``overrange``
     - a step without a crossing in 6144 counts, or a difference that does
       not fit (it can reach ±6144)
     - a step of either conversion of the pair without a crossing, or a
       sum that does not fit
   * - first ``ready`` after ``enable``, ``rst_n`` or a change of ``chop``
       or ``fine``
     - 19201 clocks (1.2 ms)
     - 32001 clocks (2.0 ms), after the first full pair
   * - rate
     - 1250 S/s
     - 1250 S/s, each pair overlapping the one before

The division is made at the ramp mirror's output: its four equal branches
all drive the ramp in the default mode, and in fine mode three of them are
steered to vss, so the mirror's input, its filtered gate and its current are
the same in both modes and a change of mode leaves no settling behind
(``slow``, driven by the logic, selects the branches). With a quarter of
the slope each crossing takes four times the counts, so the code at +4 mV is
about four times the default mode's, and the window of 6144 counts keeps the
default mode's input range of its 1536 counts. ``code`` saturates at ±2047
fine LSB, about ±16 mV at typical gain.

.. list-table::
   :header-rows: 1

   * - quantity
     - limit, the project's own
     - tt
     - ss
     - ff
     - source
   * - code at +4 mV, first conversion after one discarded step
     - 307.2 to 716.8 fine LSB
     - 519
     - 649
     - 410
     - ss CI run, bench fine; tt and ff ``make fine``; extracted
   * - model's code at +4 mV
     - 307.2 to 716.8 fine LSB
     - 519
     - 648
     - 408
     - CI run, bench model, model with parameters from the extracted blocks
   * - INL over ±4 mV, model
     - ≤ 1 fine LSB
     - 0.569
     - 0.891
     - 0.409
     - CI run, bench model. The model understates the fine mode's bow, and
       on the transistors the INL at ss is above 1 fine LSB
   * - code at 0 mV, first conversion after one discarded step (analog
       residual)
     - ≤ 1 fine LSB
     - 0 (0.10)
     - 1 (0.21)
     - 0 (0.03)
     - ``make fine-zero``, extracted
   * - ramp slope in fine mode over the default mode's, at the pedestal
     -
     - 0.2502
     - 0.2501
     - 0.2503
     - CI run, bench model, from its bench model_slow on the extracted
       analog
   * - noise, estimate from ``.noise`` (after the chop pair)
     - goal ≤ 1 fine LSB
     - 1.17 (0.85)
     - 1.13 (0.82)
     - 1.30 (0.93)
     - CI run, bench noise, extracted mux, preamp and bias with the core as
       schematic, which understates the drawn comparator (section Noise)

The noise in fine mode lands above 1 fine LSB without chop, at 1.13 to
1.30 fine LSB rms (8.8 to 10.2 uV) over the corners, and below it with chop,
at 0.82 to 0.93 fine LSB, with the comparator as schematic (the drawn one is
noisier, section Noise). Ten bits are therefore real only with chop on, or
with a little averaging: without chop a code's rms noise is slightly more
than one of its steps. In microvolts the fine mode is noisier than the
default mode (9.14 against 8.00 uV at tt), mostly through the ramp's
current: in slow mode it comes from one branch of four, and its noise reads
6.24 against 4.54 uV input-referred at tt. The estimate weights bench
noise's ``.noise`` densities by the fine mode's transfer, with its steps
400 us apart and its window scaled from the default mode's by the two
currents.

The first three conversions after ``fine`` rises read within 1 fine LSB of
the settled fine code, and the first three after it falls within 1 LSB of
the default code before it rose (``make fine-switch`` at ss, +3 mV: 487,
486, 486 against 486, and 121, 121, 121 against 121). The model's codes at
−3 and +3 mV lie 1 fine LSB from the transistors' at tt (``make
fine-agreement``). INL is the model's, from its transition levels over
±4 mV, as in the default mode; at ss it is 0.89 fine LSB, 0.22 LSB of the
default mode. The model understates the fine mode's bow, and on the
transistors the fine mode's INL at ss is above 1 fine LSB.

.. list-table:: The four modes
   :header-rows: 1

   * - mode
     - ``fine``, ``chop``
     - rate
     - LSB at the input
     - +4 mV reads
     - noise at tt, estimate from ``.noise`` (CI run, bench noise, comparator
       as schematic, which understates the drawn one)
   * - default
     - 0, 0
     - 4464 S/s
     - 31.25 uV
     - about 128
     - 8.00 uV, 0.26 LSB
   * - chop
     - 0, 1
     - 4464 S/s
     - 31.25 uV (code in half LSB)
     - about 256
     - 5.73 uV, 0.18 LSB
   * - fine
     - 1, 0
     - 1250 S/s
     - 7.8125 uV
     - about 512
     - 9.14 uV, 1.17 fine LSB
   * - fine with chop
     - 1, 1
     - 1250 S/s
     - 7.8125 uV (code in half fine LSB)
     - about 1024
     - 6.61 uV, 0.85 fine LSB

Power
-----

The analog part draws 98.7 uW from vdd at tt over one conversion (the 0 mV
conversion of bench transfer, CI run, extracted), without the bridge and the logic. The bridge
itself, four 5 kΩ arms, takes 648 uW at 1.8 V.

Area
----

Every analog block is drawn. Each area is the block's outline as its own
sign-off reports it (``BLOCK.area_um2`` of ``signoff run`` of
``signoff/BLOCK.toml`` in the CI run).

.. list-table::
   :header-rows: 1

   * - block
     - size
     - area
   * - slope_core
     - 431.8 × 367.2 um
     - 158,557 um²
   * - preamp
     - 210.9 × 148.8 um
     - 31,388 um²
   * - bias
     - 121.9 × 130.9 um
     - 15,954 um²
   * - input_mux
     - 20.5 × 54.4 um
     - 1,114 um²
   * - analog blocks together
     -
     - 207,013 um²
   * - bidstep_logic
     - routed, OpenROAD flow on sky130hd, bench flow of the CI run
     - 6,279 um² of cells (882, taps included) in a core of 17,964 um²,
       die 20,428 um²

The blocks are placed by the integrator, so the analog part's own area is
the sum above plus the wiring between the blocks, whose loads the benches
estimate.

.. image:: slope_core_layout.png

.. image:: preamp_layout.png

.. image:: bias_layout.png

.. image:: input_mux_layout.png
