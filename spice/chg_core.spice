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

* shorted end dummies of the input pair and the output mirror, gates on GND
XND1 fold1 GND fold1 GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=2 mult=2 ad=0.73 as=0.73 pd=5.3 ps=5.3
XND2 fold2 GND fold2 GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 m=2 mult=2 ad=0.73 as=0.73 pd=5.3 ps=5.3
XND7 mirror GND mirror GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 m=2 mult=2 ad=0.15 as=0.15 pd=1.3 ps=1.3
XND8 OUT GND OUT GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 m=2 mult=2 ad=0.15 as=0.15 pd=1.3 ps=1.3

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

* Pass segments, one kit instance each so mismatch is that of the averaged units. Every unit row
* is one diffusion, so sa and sb vary along it. A segment carries the sa = sb whose stress
* 1/(sa+l/2) + 1/(sb+l/2) equals the mean of its drawn units, and the sense unit its own drawn
* values at the middle of the centre row.
XPA BAT GA VIN VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=500 mult=500 ad=0.51 as=0.51 pd=3.79 ps=3.79 sa=115.2 sb=115.2
XPB BAT GB VIN VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=1500 mult=1500 ad=0.51 as=0.51 pd=3.79 ps=3.79 sa=116.9 sb=116.9

* sense unit, w/l of 0.5 keeps gm/id low for a small threshold term
XPS SENSE GA VIN VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=1 mult=1 ad=0.51 as=0.51 pd=3.79 ps=3.79 sa=256.23 sb=256.23

* Off fingers beside the centre unit of every row, gates on VHI. In the centre row the right one
* parts the sense drain from the next pass drain; elsewhere they are shorted.
XPOS SENSE VHI BAT VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 m=1 mult=1 ad=0.51 as=0.51 pd=3.79 ps=3.79
XPOB BAT VHI BAT VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 m=28 mult=28 ad=0.51 as=0.51 pd=3.79 ps=3.79
XPOV VIN VHI VIN VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 m=29 mult=29 ad=0.51 as=0.51 pd=3.79 ps=3.79

* dummies: a row above and below the array on VHI, and one unit at each end of every row, tied
* off to its outer strip (VIN on the left, BAT on the right)
XPDUM VHI VHI VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=142 mult=142 ad=0.51 as=0.51 pd=3.79 ps=3.79
XPDUO VHI VHI VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=0.5 m=4 mult=4 ad=0.51 as=0.51 pd=3.79 ps=3.79
XPDE VIN VIN VIN VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=29 mult=29 ad=0.51 as=0.51 pd=3.79 ps=3.79
XPDF BAT BAT BAT VHI sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=29 mult=29 ad=0.51 as=0.51 pd=3.79 ps=3.79

* cascode to the current-set resistor
XMC ISNS EQOUT SENSE VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=1 mult=1 ad=2 as=2 pd=9 ps=9
.ends chg_core_array

.subckt chg_core VIN BAT VHI GA GB ISNS IBEQ GND
XARRAY VIN BAT VHI GA GB ISNS eqout sense GND chg_core_array
XEQ VIN BAT sense eqout IBEQ GND chg_core_eq
.ends chg_core
