.subckt chg_bias VIN EN IBEQ IBCC IBCV IBMON VLEAK GND

* enable inverter
* EN must reach VIN when high. A high level a volt short of VIN half-turns the off devices and stalls the core near zero current.
XMI1 enb EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XMI2 enb EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* off state
XMO1 VLEAK EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XMO2 ngate enb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XMO3 kick enb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* pmos mirror with self-biased cascode
XMPA sourcea VLEAK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMCA ngate vcasc sourcea VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=1 mult=1 ad=4 as=4 pd=17 ps=17 $ wide so the outputs stay saturated up to vin - 1.2 V
XMPB sourceb VLEAK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMCB VLEAK vcasc sourceb VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=1 mult=1 ad=4 as=4 pd=17 ps=17
* rc times the core current sets the drain-source voltage of the mirror, and it tracks over corners because xrc and xr match
XRC VLEAK vcasc GND sky130_fd_pr__res_high_po w=0.35 l=500

* beta multiplier
XMN1 ngate ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=1 mult=1 ad=2 as=2 pd=9 ps=9
XMN2 vcasc ngate rtop GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=8 mult=8 ad=2 as=2 pd=9 ps=9 $ eight units of xmn1
XR rtop GND GND sky130_fd_pr__res_high_po w=0.35 l=95.6 $ 1 uA at tt

* start-up leg
XMS1 chain1 enb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ short, a 4 um channel's charge pulled chain1 3.6 V below GND at the enable edge
* three long diodes hold the pull-up to tens of nanoamperes while the core runs
XMS2 chain2 chain2 chain1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMS3 chain3 chain3 chain2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMS4 kick kick chain3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* The lift capacitor is driven by an inverter whose pull-down is slowed by a resistor, because
* the fast fall of EN pulled kick 0.7 V below GND at every pull-off. A long pull-down device
* coupled enb into lift through its gate, and a long device under a switch left a node between
* them that the switch pulled below GND.
XMS7 lift enb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XRS lift sink GND sky130_fd_pr__res_high_po w=0.35 l=1000 $ about 1 Mohm, lift falls over about 70 ns
XMS8 sink enb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCS lift kick sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 mult=1 $ lifts kick at the enable edge
XMS5 kick ngate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMS6 VLEAK kick GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak to keep the start-up overshoot short

* outputs
XMP1 source1 VLEAK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMC1 IBEQ vcasc source1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=1 mult=1 ad=4 as=4 pd=17 ps=17
XMP2 source2 VLEAK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMC2 IBCC vcasc source2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=1 mult=1 ad=4 as=4 pd=17 ps=17
XMP3 source3 VLEAK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMC3 IBCV vcasc source3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=1 mult=1 ad=4 as=4 pd=17 ps=17
XMP4 source4 VLEAK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMC4 IBMON vcasc source4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 m=1 mult=1 ad=4 as=4 pd=17 ps=17
.ends
