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
* The resistors are 2 um wide and the pair 3200 um2 a side, because the degeneration passes their
* mismatch to the input at full weight.
XRD1 tail source1 GND sky130_fd_pr__res_high_po w=2 l=1578 m=1 mult=1
XRD2 tail source2 GND sky130_fd_pr__res_high_po w=2 l=1578 m=1 mult=1
XP1 drain1 VCTL source1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 m=1 mult=1 ad=80 as=80 pd=321 ps=321
* sixteen times the w/l lowers the cv input's threshold by about 0.1 V, so a cv output at its
* floor asks for a negative sense voltage and the charge current can fall to zero
XP1V drain1 VCVL source1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 m=16 mult=16 ad=8 as=8 pd=33 ps=33
XP2 shift2 ISNS source2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=160 l=20 m=1 mult=1 ad=80 as=80 pd=321 ps=321

* load mirror
* The degeneration multiplies the mirror's current mismatch by 0.25 V, so each side is a strongly
* inverted stack of twenty 24/20 devices (w/l 0.06, 9600 um2) under a wide device on the same gate.
* The wide device holds load1 and load2 together, so the stacks see equal drain voltages.
XN3A drain1 drain1 load1 GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 m=1 mult=1 ad=40 as=40 pd=161 ps=161
XN3S0 load1 drain1 stack1_1 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S1 stack1_1 drain1 stack1_2 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S2 stack1_2 drain1 stack1_3 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S3 stack1_3 drain1 stack1_4 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S4 stack1_4 drain1 stack1_5 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S5 stack1_5 drain1 stack1_6 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S6 stack1_6 drain1 stack1_7 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S7 stack1_7 drain1 stack1_8 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S8 stack1_8 drain1 stack1_9 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S9 stack1_9 drain1 stack1_10 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S10 stack1_10 drain1 stack1_11 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S11 stack1_11 drain1 stack1_12 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S12 stack1_12 drain1 stack1_13 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S13 stack1_13 drain1 stack1_14 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S14 stack1_14 drain1 stack1_15 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S15 stack1_15 drain1 stack1_16 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S16 stack1_16 drain1 stack1_17 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S17 stack1_17 drain1 stack1_18 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S18 stack1_18 drain1 stack1_19 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN3S19 stack1_19 drain1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4A drain2 drain1 load2 GND sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 m=1 mult=1 ad=40 as=40 pd=161 ps=161
XN4S0 load2 drain1 stack2_1 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S1 stack2_1 drain1 stack2_2 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S2 stack2_2 drain1 stack2_3 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S3 stack2_3 drain1 stack2_4 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S4 stack2_4 drain1 stack2_5 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S5 stack2_5 drain1 stack2_6 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S6 stack2_6 drain1 stack2_7 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S7 stack2_7 drain1 stack2_8 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S8 stack2_8 drain1 stack2_9 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S9 stack2_9 drain1 stack2_10 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S10 stack2_10 drain1 stack2_11 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S11 stack2_11 drain1 stack2_12 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S12 stack2_12 drain1 stack2_13 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S13 stack2_13 drain1 stack2_14 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S14 stack2_14 drain1 stack2_15 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S15 stack2_15 drain1 stack2_16 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S16 stack2_16 drain1 stack2_17 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S17 stack2_17 drain1 stack2_18 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S18 stack2_18 drain1 stack2_19 GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49
XN4S19 stack2_19 drain1 GND GND sky130_fd_pr__nfet_g5v0d10v5 w=24 l=20 m=1 mult=1 ad=12 as=12 pd=49 ps=49

* drain level shift
* The load's diode holds drain1 about 0.45 V above the gate of XN5, and the pair's output
* conductance turns that into 1.5 mV of input offset. The resistor drops the same voltage at the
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
