.subckt chg_ifc VIN VDD18 VG1 EN VDDOK PRE TERM RCH DPMACT HOLD CLK18 RESETN18 PRE18 TERM18 RCH18 DPM18 HOLD18 GND

* The VIN-domain inputs reach only the g5v0d10v5 first stages, which run from VDD18, so no 1.8 V
* gate sees more than VDD18. Every VDD18-side output is low while VDD18 is absent.

* clock from the rectifier gate drive
XRCK VG1 vgs GND sky130_fd_pr__res_high_po w=0.35 l=50 $ about 50 kohm, hides the squarer's gate from VG1
XCKP clkb vgs VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XCKN clkb vgs GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCCK clkb GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1 $ 20 fF, holds the edge that the VIN-domain input couples in below the 1.8 V rating
XCOP CLK18 clkb VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XCON CLK18 clkb GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1 ad=0.18 as=0.18 pd=1.84 ps=1.84

* reset while EN or VDDOK is low
XRP1 resetb EN VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XRP2 resetb VDDOK VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XRN1 resetb EN rstack GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XRN2 rstack VDDOK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCRS resetb GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 mult=1 $ 55 fF, the reset needs no speed
XROP RESETN18 resetb VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XRON RESETN18 resetb GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1 ad=0.18 as=0.18 pd=1.84 ps=1.84

* precharge flag
XPP preb PRE VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XPN preb PRE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCPR preb GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
XPOP PRE18 preb VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XPON PRE18 preb GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1 ad=0.18 as=0.18 pd=1.84 ps=1.84

* termination flag
XTMP termb TERM VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XTMN termb TERM GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCTM termb GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
XTMOP TERM18 termb VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XTMON TERM18 termb GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1 ad=0.18 as=0.18 pd=1.84 ps=1.84

* recharge flag
XHP rchb RCH VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XHN rchb RCH GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCRC rchb GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
XHOP RCH18 rchb VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XHON RCH18 rchb GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1 ad=0.18 as=0.18 pd=1.84 ps=1.84

* input regulation flag
XDP dpmb DPMACT VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XDN dpmb DPMACT GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCDP dpmb GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
XDOP DPM18 dpmb VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XDON DPM18 dpmb GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1 ad=0.18 as=0.18 pd=1.84 ps=1.84

* hold input threshold
* A ratioed stage rather than an inverter, so that the threshold stays above 1 V at every corner:
* the load's overdrive follows VDD18 and its threshold tracks the input device's.
XHLP holdb GND VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak load, well under 1 uA
XHLN holdb HOLD18 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ sets the threshold near 1.25 V
XHIP holdt holdb VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XHIN holdt holdb GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1 ad=0.18 as=0.18 pd=1.84 ps=1.84
XHBP holdc holdt VDD18 VDD18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 mult=1 ad=0.27 as=0.27 pd=2.54 ps=2.54
XHBN holdc holdt GND GND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1 ad=0.18 as=0.18 pd=1.84 ps=1.84

* level shifter to the input rail
XUPA up upb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, overpowered from 1.62 V
XUPB upb up VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, overpowered from 1.62 V
XUNA up holdc GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XUNB upb holdt GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5

* hold only while VDDOK is high
* With VDD18 absent the shifter's state is unknown, and VDDOK falls before VDD18 leaves the logic.
XGP1 holdn up VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XGP2 holdn VDDOK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XGN1 holdn up gstack GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XGN2 gstack VDDOK GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XGOP HOLD holdn VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XGON HOLD holdn GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2

.ends
