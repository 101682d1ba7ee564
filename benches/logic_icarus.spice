* logic co-simulated in icarus
.model bidstep_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bidstep_logic.vvp"]
