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
``power``) keep Icarus. A deck that restarted the Verilator build gave the same
codes in both runs (a digital-only check with a modelled comparator, 32 and 80
for crossings 2 us and 5 us apart).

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
