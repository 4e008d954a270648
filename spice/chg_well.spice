.subckt chg_well VIN BAT VHI REV GND

* cross-coupled well pair
XMPA VIN BAT VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=1 mult=1 ad=5 as=5 pd=21 ps=21
XMPB BAT VIN VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=1 mult=1 ad=5 as=5 pd=21 ps=21

* main switches
XMSA VIN SA VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 m=1 mult=1 ad=20 as=20 pd=81 ps=81 $ 40 ua well load at under 20 mv, 3 v gate drive
XMSB BAT SB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 m=2 mult=2 ad=20 as=20 pd=81 ps=81 $ twice xmsa, it feeds the gate pull-ups at an input cut

* common-gate comparator
* below about 1.5 v of vin the tail carries no current, so gate stays low and xm2 holds cmp at bat.
* the bat-side switch then stays on, as the cross-coupled pair would have it.
XM1 GATE GATE VIN VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=4 mult=4 ad=2 as=2 pd=9 ps=9 $ 4 units against 3, with the 28 to 4 mirror, keep the trip skew
XM2 CMP GATE BAT VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=3 mult=3 ad=2 as=2 pd=9 ps=9
* The coupling capacitor carries a fast input fall straight to the common gate. Without it the
* gate could only follow through xr1, the input-side switch stayed on for about 70 ns after the
* input fell below the cell, and the well was dragged 0.9 V below the cell.
XCG VIN GATE sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=1 mult=1 $ 1.3 pF, several times the gate node
XR1 GATE TAIL GND sky130_fd_pr__res_high_po w=0.35 l=5000 $ about 0.6 ua at vin 5 v, zero at vin 0 v
* The reference is 28 units against 4 fixed and 3 switched, because the fixed share flows from the
* cell whenever VIN lies between about 1.6 V and the cell. Speed at an input cut comes from xcg.
XMN1 TAIL TAIL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=28 mult=28 ad=1 as=1 pd=5 ps=5
XMN2 CMP TAIL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=4 mult=4 ad=1 as=1 pd=5 ps=5

* hysteresis sink, on while vin drives the well
XMN3 HYST TAIL GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=3 mult=3 ad=1 as=1 pd=5 ps=5 $ 3 units against 4 set about 30 mv of hysteresis
XMN4 CMP CMPB HYST GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* drivers on the well rail
XMP5 CMPB CMP VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XMN5 CMPB CMP GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XMP6 SA CMPB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 m=1 mult=1 ad=3 as=3 pd=13 ps=13 $ turns xmsa off within a few ns
XMN6 SA CMPB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XMP7 SB SA VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMN7 SB SA GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 m=1 mult=1 ad=1.5 as=1.5 pd=7 ps=7

* rev output
XMP8 REV CMPB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMN8 REV CMPB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

.ends
