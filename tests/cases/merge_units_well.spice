* small extracted netlist in a VHI well: a row of four units, a sense unit, an end dummy, one unit outside the well
.subckt cell VIN BAT VHI GA
X0 BAT GA VIN VHI sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=7
X1 VIN GA BAT VHI sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=7
X2 BAT GA VIN VHI sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=7
X3 VIN GA BAT VHI sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=7
X4 sense GA VIN VHI sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=7
X5 VIN VIN VIN VHI sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=7.6 as=0.5 ps=3.8 w=3.5 l=7
X6 BAT GA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=7
C0 BAT GA 1f
.ends cell
