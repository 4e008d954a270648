* small extracted netlist: three units in both orientations, one odd unit, two capacitors
.subckt cell VIN BAT GA GND
X0 BAT GA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=7
X1 VIN GA BAT VIN sky130_fd_pr__pfet_g5v0d10v5 ad=1.2k pd=9 as=0.7 ps=4 w=3.5 l=7
X2 BAT GA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=7
X3 BAT GA VIN VIN sky130_fd_pr__pfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=6.5
X4 GA GND sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X5 GA GND sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 BAT GA 4.9e-13
Cw1 GA GND 2f
.ends cell
