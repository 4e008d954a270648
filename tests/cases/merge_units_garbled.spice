.subckt cell VIN BAT GA GND
X0 BAT GA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5x l=7
.ends cell
