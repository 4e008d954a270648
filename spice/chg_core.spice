.subckt chg_core_eq VIN INP INN OUT IBEQ GND

* bias
XNB IBEQ IBEQ GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XNT tail IBEQ GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=3 mult=3 ad=1 as=1 pd=5 ps=5
XNP pbias IBEQ GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XPB pbias pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XNC pcasc IBEQ GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
* long diode sets the cascode gates one extra overdrive below the sources
XPC pcasc pcasc VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=16 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* input pair
XN1 fold1 INP tail GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 m=1 mult=1 ad=5 as=5 pd=21 ps=21
XN2 fold2 INN tail GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 m=1 mult=1 ad=5 as=5 pd=21 ps=21

* folding sources and cascodes
XP3 fold1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=3 mult=3 ad=1 as=1 pd=5 ps=5
XP4 fold2 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=3 mult=3 ad=1 as=1 pd=5 ps=5
XP5 mirror pcasc fold1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=1 mult=1 ad=2 as=2 pd=9 ps=9
XP6 OUT pcasc fold2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=1 mult=1 ad=2 as=2 pd=9 ps=9

* output mirror
XN7 mirror mirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XN8 OUT mirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 m=1 mult=1 ad=1 as=1 pd=5 ps=5

* dominant pole at the cascode gate
XCOUT OUT GND sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2 mult=2
.ends chg_core_eq

.subckt chg_core_array VIN BAT VHI GA GB ISNS EQOUT SENSE GND

* pass segments, one kit instance each so mismatch is that of the averaged units
XPA BAT GA VIN VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=500 mult=500 ad=1.75 as=1.75 pd=8 ps=8
XPB BAT GB VIN VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=1500 mult=1500 ad=1.75 as=1.75 pd=8 ps=8

* sense unit, w/l of 0.5 keeps gm/id low for a small threshold term
XPS SENSE GA VIN VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=1 mult=1 ad=1.75 as=1.75 pd=8 ps=8

* dummies: a row above and below the array on VHI, and one unit at each end of every row,
* held off with gate, source and drain on VIN
XPDUM VHI VHI VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=142 mult=142 ad=1.75 as=1.75 pd=8 ps=8
XPDE VIN VIN VIN VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=58 mult=58 ad=1.75 as=1.75 pd=8 ps=8

* cascode to the current-set resistor
XMC ISNS EQOUT SENSE VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=1 mult=1 ad=2 as=2 pd=9 ps=9
.ends chg_core_array

.subckt chg_core VIN BAT VHI GA GB ISNS IBEQ GND
XARRAY VIN BAT VHI GA GB ISNS eqout sense GND chg_core_array
XEQ VIN BAT sense eqout IBEQ GND chg_core_eq
.ends chg_core
