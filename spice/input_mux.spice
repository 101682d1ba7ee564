.subckt input_mux vdd vss bridge_p bridge_n in_p in_n zero swap

* short drivers
xdn1 zero_b zero vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few ns into one pfet gate
xdp1 zero_b zero vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ few ns into one pfet gate
xdn2 zero_on zero_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ few ns into one nfet gate
xdp2 zero_on zero_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ few ns into one nfet gate

* swap inverter
xwn swap_b swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ swap moves only while zero is high
xwp swap_b swap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ swap moves only while zero is high

* straight drivers, nor of zero and swap_b
xsdn1 straight_b zero vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few ns into two pfet gates
xsdn2 straight_b swap_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few ns into two pfet gates
xsdp1 straight_mid swap_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair as strong as one of w=2
xsdp2 straight_b zero straight_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair as strong as one of w=2
xsdn3 straight_on straight_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ few ns into two nfet gates
xsdp3 straight_on straight_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ few ns into two nfet gates

* cross drivers, nor of zero and swap
xcdn1 cross_b zero vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as straight
xcdn2 cross_b swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as straight
xcdp1 cross_mid swap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as straight
xcdp2 cross_b zero cross_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as straight
xcdn3 cross_on cross_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as straight
xcdp3 cross_on cross_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as straight

* straight switches
xspn bridge_p straight_on in_p vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ under 2 kohm at ss cold
xspp bridge_p straight_b in_p vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ helps at tt and ff only
xsnn bridge_n straight_on in_n vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ under 2 kohm at ss cold
xsnp bridge_n straight_b in_n vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ helps at tt and ff only

* cross switches
xcpn bridge_p cross_on in_n vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ same as straight
xcpp bridge_p cross_b in_n vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as straight
xcnn bridge_n cross_on in_p vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ same as straight
xcnp bridge_n cross_b in_p vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as straight

* input short
xshn in_p zero_on in_n vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ same as straight
xshp in_p zero_b in_n vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ same as straight

.ends input_mux
