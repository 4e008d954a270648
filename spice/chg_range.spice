.subckt chg_range VIN VDD18 RANGE EN CHG VLEAK VDDOK GA GB VHI GND

* range input on the logic supply
XIP rangeb RANGE VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XIN rangeb RANGE GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
XCRB rangeb GND sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1 mult=1 $ 75 fF, the fall of high through XLN1 pulled rangeb below GND

* vdd18 detector
* It runs from VIN on the bias mirror while EN is high, so it draws nothing from the cell and
* nothing while the charger is off. absent is high while VDD18 lies below about 1.3 V.
XDP absent VLEAK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5 $ one bias unit, about 1 uA
XDR absent EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XDN absent VDD18 foot GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, trips at 1.25 to 1.33 V against 1 uA
XDE foot EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XOP VDDOK absent VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XON VDDOK absent GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* level shifter to the well rail
XLPA high low VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, overpowered from 1.62 V
XLPB low high VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, overpowered from 1.62 V
XLNA low high GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weaker than the reset
XLNB high low GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* low range whenever rangeb is up
XLN1 high rangeb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=1 mult=1 ad=2 as=2 pd=9 ps=9

* low range while VDD18 is absent
* The level shifter alone would hold the high range through a lost VDD18 until EN next falls.
XLNV high absent GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=1 mult=1 ad=2 as=2 pd=9 ps=9

* high range only with the logic supply present, RANGE high and the current path on
* The logic supply is the gate and rangeb the source, so that a missing supply or a floating RANGE
* leaves this path off and the 1.8 V inverter never sees the well rail.
XLN2 select VDD18 rangeb GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=1 mult=1 ad=2 as=2 pd=9 ps=9
XLNE low CHG select GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=1 mult=1 ad=2 as=2 pd=9 ps=9

* low range while the current path is off
XLR low CHG VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5

* transmission gate GB to GA on the high range
XTN GB high GA GND sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 m=1 mult=1 ad=1.25 as=1.25 pd=6 ps=6
XTP GB low GA VHI sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=1 mult=1 ad=2.5 as=2.5 pd=11 ps=11 $ below 5 kohm from 1.5 V to the rail at 3.6 V

* pull-up of GB on the low range
XPU GB high VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 m=1 mult=1 ad=2 as=2 pd=9 ps=9

.ends
