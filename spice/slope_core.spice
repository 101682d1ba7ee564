* ramp, pedestal divider and comparator

.subckt slope_core vdd vss vref out_p out_n iramp icmp reset vset comp slow
xdivider vref vss vset reset_level pedestal pedestal
xramp vdd vss iramp reset reset_level ramp slow ramp
xcomparator vdd vss out_p out_n ramp pedestal icmp comp comparator
.ends slope_core
