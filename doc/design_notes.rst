Design notes
============

Each design failure met while building the converter is kept here with its
cause and its fix. Figures name the run that gave them, and all of them come
from the schematic.

Logic co-simulation after ``reset``
-----------------------------------

A deck that ran a second transient after ``alterparam`` and ``reset`` stopped
with "mismatched XSPICE/co-simulator input counts: 4/0", and its measures
failed. Icarus, loaded through ``ivlng``, cannot be started a second time in one
ngspice process. Decks that restart (``zero`` and ``gain``) therefore run a
Verilator build of the same RTL through ``d_cosim``, wrapped in
``benches/bidstep_cosim.v``. Decks with a single transient (``convert`` and
``power``) keep Icarus.

Logic outputs lost after ``reset``
----------------------------------

With the Verilator build, the zero bench at ss read 8 under supply ripple and
the gain bench read +121 and −112 at ±3 mV, although a single transient with
the same ripple read 0 with either simulator. The analog crossings of both
steps of the restarted run lay within 1 ns of each other. The restarted run
never asserted ``reset`` for the discarded step, so the ramp ran free through
it and step 1 began from another state than step 2. The co-simulated model
keeps its state across ``reset`` and sends only changes of its outputs. The
first run had ended during the reset clocks of a step, with ``reset`` already
high, so the reset value of ``reset`` was never sent again, and its bridge
started low. The first run of each restarting deck now ends while step 1
counts, where every output differs from its reset value. Each run also checks
that the ramp is released from reset at 17.035 us, the end of the discarded
step, and stops with an error otherwise.

Verilator build named ``.so``
-----------------------------

The first Verilator build of the logic wrote a library literally named
``.so``. ngspice's ``vlnggen`` script takes the output name from the first
argument that ends in ``.v`` and finds none among ``.sv`` files. The wrapper is
a ``.v`` file and is given first, so the library is ``bidstep_cosim.so``.

Run time of the whole-circuit benches
-------------------------------------

One conversion with the 16 MHz clock passed through a kit buffer took about
350 s of CPU. Forty microseconds of the same deck took 38 s with the buffer, 11 s
without it and 2.2 s with the clock stopped, so the buffer's fast internal
nodes set the time step at every edge (hand runs of the convert deck, 40 us
each). The clock reaches only the logic, so it
now goes from its 50 Ω source straight to the logic's input bridge, and the
kit buffers stay on ``zero``, ``reset`` and ``comp``. One conversion (the
discarded step, then steps 1 and 2, 340 us) now takes 84 to 97 s of CPU
(``signoff sim`` runs of bench convert at tt, the higher one on a loaded
machine).

Early crossing in the logic bench
---------------------------------

The logic sequence testbench first modelled an input below the reset level as
``comp`` rising just after the ramp is released, and overrange was not set.
The synchroniser delays ``comp`` by two clocks, so such a crossing is counted
as a small code, which is what the logic should do. The physical case is
``comp`` already high during reset, and the testbench models that instead. The
logic was not changed.

First conversion after enable
-----------------------------

The second review of the plan found that after idle, step 1 starts from
settled divider taps while step 2 follows a ramp dump, so the first conversion
does not cancel. A copy of the logic that goes from idle straight to step 1
was run through the zero bench at tt (``signoff sim``, schematic). Its first
conversion after enable read 1 and the second read 0. With the discarded step
that the logic runs after idle, both read 0. The disturbance is smaller than
the review's estimate of 3 counts, because each tap carries 25 pF and the
string is 200 kΩ, but it is still a whole count at the typical corner.

Ramp slope low at the typical corner
------------------------------------

The first whole-circuit conversion read 141 at +4 mV against a nominal 128,
and the ramp ran at 4.56 mV/us. The five series units of the 1:25 mirror
output had their bodies on vdd, so body effect made the mirror about 1:26.8,
and pair B's gate and the junctions added about 0.4 pF to the 8 pF array.
Each output unit now has its body on its own source, the units are 5% longer
because a stack of five runs 5% strong in the model, and the MIM units are
trimmed so the node holds 8.2 pF. The ramp block bench reads 5.00 mV/us at tt
and the conversion reads 129.

Comparator chatter and early flip
---------------------------------

In the comparator transfer bench at tt, the comparator chattered and flipped
240 ns before its DC threshold. As the
second stage swung, its cascoded tail was pushed into triode, and its channel
charge kicked the gate lines that the first-stage tails share. The second
stage now has a quarter-size tail unit with no cascode.

Comparator systematic offset
----------------------------

The comparator transfer bench at tt showed −2.1 mV of offset at the
comparator input. The second-stage PMOS
(3/1) did not run at the current density of the mirror load, so at the flip
node y sat about 100 mV away from node x. It is now 7.5/10, an eighth of the
load at a quarter of its current, so y sits at x at the flip.

Pair B tail headroom at the fast corner
---------------------------------------

The second review of the plan expected pair B's cascoded tails to run out of
headroom at ss. With the taps at 0.6 and 0.8 of vref, ss kept 34 mV, but at ff
with the ramp 70 mV below the pedestal the tail cascode was only 3 mV into
saturation, because pair B's source sat at 253 mV and the saturation voltages
grow with the ff current. The pair devices are now 16/14, which lifts the
source by about 50 mV, the tail units are 48/16, and the self-biased cascode
resistor is longer. The comparator transfer bench reads at least 47 mV of
margin on every tail and cascode device at tt, ss and ff. The wider pairs run
at about 0.11 V of overdrive rather than the planned 0.2 V, with gm·R about 5,
and the measured transfer keeps a curvature of about −0.02 /V.

Raw offset bench
----------------

The first raw offset bench fed the preamp and comparator from ideal PTAT
current sources, and it read its flip threshold from a vector of the
operating point after the DC sweep had made a new plot, so every sample
failed. It now takes its currents from the bias block, checks them, computes
its levels in the current plot, and stops with an error before printing when
the comparator does not flip exactly once. Its sweeps use 0.5 mV and then
10 uV steps, which brings a sample to 18 s of CPU.

Noise runs outside the sign-off
-------------------------------

A ``.noise`` after a ``save`` list leaves no data, so the noise bench clears
the list before each ``.noise``. A deck run by hand with ngspice without
``set ngbehavior=hsa`` and ``set ng_nomodcheck`` gave a comparator balance
2 mV away and 39 uV of noise instead of 13.8 uV, so block benches run by hand
need a ``.spiceinit`` with both settings, as the sign-off uses.

Ramp current noise in the difference
------------------------------------

Treating the ramp's current noise in the two steps as independent makes its
1/f part grow with every decade added below the lowest frequency of the
``.noise`` run (13.9 uV from 1 Hz at tt). The two integration windows lie one
step apart, so the post weights the window by the same 4·sin²(πfT) as the rest
of the difference. For white noise both forms agree, and a test checks that
case.

Noise over the limit at tt and ff
---------------------------------

The first noise runs (``signoff sim`` of bench noise) read 16.9 uV at tt and
19.2 uV at ff against 16 uV. Two
parts were far over their budgets.

In a per-device breakdown from the same kind of hand run, the comparator gave
13 to 15 uV of the difference figure against a budget of
3 uV. Its degenerated first stage turns the current noise of its split tails
and mirror loads into about 300 nV/√Hz at its input, and that was integrated
up to the pole at node y near 60 kHz. A 0.5 pF MIM capacitor from y to vdd
moves the pole to about 28 kHz. The comparator's delay at 5 mV/us, from the
comparator transfer bench, grows from 1.6 us to 3.0 us at tt (3.8 us at ss),
and it is the same in both steps, so it cancels.

The ramp current gave about 10 uV against 5.3 uV. A per-device breakdown at tt,
from a hand run of a copy of the noise deck with per-device ``.noise``
output, showed that most of it came from the 1/f noise of the V-to-I output sink in the
bias, which reaches the ramp through the mirror input, and not from the output
stack. The old gate filter (500 kΩ, 10 pF, 32 kHz) passed it straight into the
2 kHz to 15 kHz band that the ramp window and the difference pass. The filter
is now 6 MΩ with 20 pF (about 1.3 kHz). Its 120 us time constant means that
the ramp current needs about 0.6 ms after power-up before both steps see the
same slope. The start-up row measures the bias currents alone and the
whole-circuit benches start from an operating point, so no row shows this
settling.

The noise bench now reads 10.7, 9.6 and 12.8 uV at tt, ss and ff (the
sign-off run of CI).

First conversion after the operating point
------------------------------------------

After the slow ramp gate filter went in, the zero bench read 1 for the first
conversion after enable and 0 for the second, at tt, ss and ff. Before, both
read 0. The benches start from a DC operating point, and the filtered mirror
gate, which the ramp's drain swing disturbs in every step, takes several of
its 120 us time constants to reach the state that repeats from step to step.
The row is met at every corner, but with no margin beyond quantisation on the
first conversion. It is left as it is until the corners and mismatch are
closed.
