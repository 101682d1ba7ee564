.subckt input_mux vdd vss bridge_p bridge_n in_p in_n zero

* gate drivers
xdn1 zero_b zero vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few ns into three pfet gates
xdp1 zero_b zero vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ few ns into three pfet gates
xdn2 zero_on zero_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ few ns into three nfet gates
xdp2 zero_on zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ few ns into three nfet gates

* straight switches, always on
xspn bridge_p vdd in_p vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ under 2 kohm at ss cold
xspp bridge_p vss in_p vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ helps at tt and ff only
xsnn bridge_n vdd in_n vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ under 2 kohm at ss cold
xsnp bridge_n vss in_n vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ helps at tt and ff only

* cross switches
xcpn bridge_p zero_on in_n vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ same as straight
xcpp bridge_p zero_b in_n vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as straight
xcnn bridge_n zero_on in_p vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ same as straight
xcnp bridge_n zero_b in_p vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as straight

* input short
xshn in_p zero_on in_n vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ same as straight
xshp in_p zero_b in_n vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as straight

.ends input_mux
