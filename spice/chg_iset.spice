.subckt chg_iset VIN VHI ISNS VCTL VCVL GA IBCC EN ENB GND

* current-set resistor, 615 squares give 200 kohm at 27 C
XRSET ISNS GND GND sky130_fd_pr__res_high_po w=1 l=615 m=1 mult=1

* bias
XNB IBCC IBCC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XNP pbias IBCC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XPB pbias pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XNH hbias IBCC GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XPH hbias hbias VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5

* tail, cut while the charger is off
XPEN tailsw ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XPT tail pbias tailsw VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2 mult=2 ad=1 as=1 pd=5 ps=5

* degenerated min-select pair, 250 kohm a side keeps Cc near 25 pF
* The resistors are 1 um wide and the pair 800 um2 a side, because the degeneration passes their
* mismatch to the input at full weight.
XRD1 tail source1 GND sky130_fd_pr__res_high_po w=1 l=789 m=1 mult=1
XRD2 tail source2 GND sky130_fd_pr__res_high_po w=1 l=789 m=1 mult=1
XP1 drain1 VCTL source1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 m=1 mult=1 ad=40 as=40 pd=161 ps=161
* sixteen times the w/l lowers the cv input's threshold by about 0.1 V, so a cv output at its
* floor asks for a negative sense voltage and the charge current can fall to zero
XP1V drain1 VCVL source1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 m=16 mult=16 ad=8 as=8 pd=33 ps=33
XP2 shift2 ISNS source2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=80 l=10 m=1 mult=1 ad=40 as=40 pd=161 ps=161

* load mirror
* The degeneration multiplies the mirror's current mismatch by 0.25 V, so each side is a strongly
* inverted stack of five 6/20 devices (w/l 0.05, 600 um2) under a wide device on the same gate.
* The wide device holds load1 and load2 together, so the stacks see equal drain voltages.
* Larger pairs and stacks (up to 3200 and 9600 um2) lowered the offset but loaded the mirror with
* up to 19 pF, which slowed its recovery after the soft start's slew into a 38% overshoot.
XN3A drain1 drain1 load1 GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 m=1 mult=1 ad=20 as=20 pd=81 ps=81
XN3B load1 drain1 stack1b GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 m=1 mult=1 ad=3 as=3 pd=13 ps=13
XN3C stack1b drain1 stack1c GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 m=1 mult=1 ad=3 as=3 pd=13 ps=13
XN3D stack1c drain1 stack1d GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 m=1 mult=1 ad=3 as=3 pd=13 ps=13
XN3E stack1d drain1 stack1e GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 m=1 mult=1 ad=3 as=3 pd=13 ps=13
XN3F stack1e drain1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 m=1 mult=1 ad=3 as=3 pd=13 ps=13
XN4A drain2 drain1 load2 GND sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 m=1 mult=1 ad=20 as=20 pd=81 ps=81
XN4B load2 drain1 stack2b GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 m=1 mult=1 ad=3 as=3 pd=13 ps=13
XN4C stack2b drain1 stack2c GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 m=1 mult=1 ad=3 as=3 pd=13 ps=13
XN4D stack2c drain1 stack2d GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 m=1 mult=1 ad=3 as=3 pd=13 ps=13
XN4E stack2d drain1 stack2e GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 m=1 mult=1 ad=3 as=3 pd=13 ps=13
XN4F stack2e drain1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=6 l=20 m=1 mult=1 ad=3 as=3 pd=13 ps=13

* drain level shift
* The load's diode holds drain1 about 0.45 V above the gate of XN5, and the pair's output
* conductance turned that into 1.5 mV of input offset. The resistor drops the same voltage at the
* half-tail current, so XP2 sees the drain voltage of XP1.
XRX shift2 drain2 GND sky130_fd_pr__res_high_po w=1 l=1750 m=1 mult=1

* output stage on the well rail
XN5 GA drain2 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 m=1 mult=1 ad=5 as=5 pd=21 ps=21
XP6 GA hbias VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=6 mult=6 ad=1 as=1 pd=5 ps=5
XCC GA drain2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=20 mult=20

* driver clamps: enb while the input is up, a pull-up from the well rail whenever EN is low
* Both halves of the noinput inverter are gated by EN, which is high only with the input above the
* cell, so a VIN level below the cell never turns both on and the cell supplies no through current.
* With the pull-up gated by VIN instead, noinput floated while the link was off, and the fall of EN
* pulled it below GND, 5.8 V under the gate of the pull-up.
XNCL drain2 ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XPNI noinput EN VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ small, its gate charge lifted noinput above VHI at release
XNNI noinput EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XNCL2 drain2 noinput GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XCNI noinput GND sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1 $ 20 fF, several times the gate charge that EN couples in
.ends chg_iset
