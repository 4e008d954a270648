.subckt chg_cv VIN BAT VREF VCVL VPRET VRCHT IBCV EN GND

* battery divider, five units over two
XRT1 BAT top1 GND sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kohm units, 1.5 uA at 4.2 V
XRT2 top1 top2 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRT3 top2 top3 GND sky130_fd_pr__res_high_po w=0.35 l=400
* two units are split for the precharge (2.6 V) and recharge (4.10 V) taps; the lengths allow
* for the 0.96 kohm of the two ends that each extra piece adds
XRT4 top3 VPRET GND sky130_fd_pr__res_high_po w=0.35 l=307.48
XRT4P VPRET top4 GND sky130_fd_pr__res_high_po w=0.35 l=91.57
XRT5 top4 VRCHT GND sky130_fd_pr__res_high_po w=0.35 l=380.46
XRT5R VRCHT tap GND sky130_fd_pr__res_high_po w=0.35 l=18.59
XRB1 tap bottom1 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRB2 bottom1 foot GND sky130_fd_pr__res_high_po w=0.35 l=400
XMF foot EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=1 mult=1 ad=5 as=5 pd=21 ps=21 $ on-resistance under 0.1 % of the lower leg

* enable inverter
XMI1 enb EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XMI2 enb EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* bias from ibcv
XMB1 IBCV IBCV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMB2 pbias IBCV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMB3 pbias pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2 mult=2 ad=1 as=1 pd=5 ps=5
XMB4 pbias EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* first stage
XMT common pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=4 mult=4 ad=1 as=1 pd=5 ps=5 $ 2 uA, for the slew out of the cc state
XMP1 first VREF common common sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12.5 m=1 mult=1 ad=6 as=6 pd=25 ps=25 $ 150 um2 for offset
XMP2 mirror tap common common sky130_fd_pr__pfet_g5v0d10v5 w=12 l=12.5 m=1 mult=1 ad=6 as=6 pd=25 ps=25
* each load is two long devices in series, which lowers its gm and so its share of the offset
XMN3A mirror mirror mirrorlow GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 m=1 mult=1 ad=2 as=2 pd=9 ps=9
XMN3B mirrorlow mirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 m=1 mult=1 ad=2 as=2 pd=9 ps=9
XMN4A first mirror firstlow GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 m=1 mult=1 ad=2 as=2 pd=9 ps=9
XMN4B firstlow mirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 m=1 mult=1 ad=2 as=2 pd=9 ps=9
* The stack midpoints have only small junctions of their own. With the first stage held low
* until the release, the channel charge that the mirror's rise draws through them drove firstlow
* to 7.8 V, so each carries a small MIM capacitor.
XCMN3 mirrorlow GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1 $ 35 fF
XCMN4 firstlow GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1

* second stage and clamp
XMN6 VCVL first GND GND sky130_fd_pr__nfet_g5v0d10v5 w=3 l=20 m=2 mult=2 ad=1.5 as=1.5 pd=7 ps=7
XMP7 VCVL pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=3 mult=3 ad=1 as=1 pd=5 ps=5
* The high level sits about 0.5 V above the top of the VCTL range and no higher, because in cc
* the output waits there and must come down to VCTL at the loop's own pace when the cv point is met.
XMD1 VCVL VCVL clamp GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 m=1 mult=1 ad=2 as=2 pd=9 ps=9
XRD clamp GND GND sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm, 0.45 V at the 1.5 uA of xmp7

* off state
* VCVL starts from 0 V, so a full cell gets no current while the amplifier settles. The first
* stage output is held low with it, because left floating it sat near 2 V and VCVL then took
* tens of microseconds to rise even with the cell far below the cv point.
XMO VCVL park GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XMOF first park GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* release delay
* The clamps let go a few microseconds after EN, once the divider has come down from the cell
* voltage. The gate of the recharge pair on the divider keeps the tap above VREF for about 3 us at
* the slow corner, and a first stage released at EN winds up over that time and then holds VCVL
* at 0 V for tens of microseconds with the cell just below the cv point.
XMDP1 delay1 pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5 $ two bias units in series, about 0.2 uA
XMDP2 ready pbias delay1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMDR ready enb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XCDL ready GND sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=1 mult=1 $ 0.47 pF, about 3.5 us to the inverter threshold at the slow corner
XMWP park ready VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XMWN park ready GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* miller compensation
XRZ first zero GND sky130_fd_pr__res_high_po w=0.35 l=150 $ above 1/gm of xmn6, so the zero sits in the left half-plane
XCC zero VCVL sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1 mult=1 $ 1.8 pF, cv loop crossings stay below 15 kHz
.ends
