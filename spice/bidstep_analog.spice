* bidstep analog top level with its cells

.include input_mux.spice
.include preamp.spice
.include bias.spice
.include slope_core.spice
.include ramp.spice
.include pedestal.spice
.include comparator.spice
.include bidstep_top.spice
