* logic co-simulated as a verilator build of the same rtl
* Icarus cannot be loaded a second time in one ngspice process, so decks that
* restart the transient with reset use this build.
.model bidstep_logic d_cosim simulation="$ROOT/build/rtl/bidstep_cosim.so"
