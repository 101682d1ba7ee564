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
nodes set the time step at every edge. The clock reaches only the logic, so it
now goes from its 50 Ω source straight to the logic's input bridge, and the
kit buffers stay on ``zero``, ``reset`` and ``comp``. One conversion (the
discarded step, then steps 1 and 2, 340 us) now takes 97 s of CPU (``signoff
sim`` of bench convert at tt).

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
