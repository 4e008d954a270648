.subckt chg_mon VIN VCTL VSET ISNS VPRET VRCHT VREF IBMON EN PRE TERM RCH GND

* enable inverter
XMI1 enb EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XMI2 enb EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* The stage holds are released through RC delays, so they still hold the stage nodes while the
* tails and pairs come up, and they turn off slowly enough to return their channel charge to the rail.
* The second-stage pull-ups let go last, so the first stages do not kick the outputs past VIN.
XRHF1 enb holdf1 GND sky130_fd_pr__res_high_po w=0.35 l=400 $ 0.8 Mohm and 0.2 pF, the first stages are released about 0.3 us after EN
XRHF2 holdf1 holdfirst GND sky130_fd_pr__res_high_po w=0.35 l=400
XCHF holdfirst GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1
XHF VIN enb holdfirst GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3 $ holds at once when EN falls
XRHS1 EN holds1 GND sky130_fd_pr__res_high_po w=0.35 l=400 $ 1.6 Mohm and 0.2 pF, the pull-ups let go after the first stages have settled
XRHS2 holds1 holds2 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRHS3 holds2 holds3 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRHS4 holds3 holdsecond GND sky130_fd_pr__res_high_po w=0.35 l=400
XCHS holdsecond GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1 mult=1
XHS GND EN holdsecond VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 m=1 mult=1 ad=4 as=4 pd=17 ps=17 $ wide, so the pull-ups are on before pbias rises when EN falls

* bias from ibmon
XMB1 IBMON IBMON GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMB2 pbias IBMON GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMB3 pbias pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMB4 pbias EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* control divider, ten equal units with taps at a fifth and a tenth
XRV1 VCTL upper1 GND sky130_fd_pr__res_high_po w=0.35 l=400 $ 4 Mohm in all, 0.25 uA at 1.0 V
XRV2 upper1 upper2 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRV3 upper2 upper3 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRV4 upper3 upper4 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRV5 upper4 upper5 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRV6 upper5 upper6 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRV7 upper6 upper7 GND sky130_fd_pr__res_high_po w=0.35 l=400
XRV8 upper7 fifth GND sky130_fd_pr__res_high_po w=0.35 l=400
XRV9 fifth tenth GND sky130_fd_pr__res_high_po w=0.35 l=400
XRV10 tenth dfoot GND sky130_fd_pr__res_high_po w=0.35 l=400
XMF dfoot EN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 m=1 mult=1 ad=5 as=5 pd=21 ps=21 $ on-resistance under 0.1 % of one unit

* precharge switch
XMSF VSET preb VCTL GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=1 mult=1 ad=2 as=2 pd=9 ps=9
XMSP VSET PRE fifth GND sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=1 mult=1 ad=2 as=2 pd=9 ps=9

* Each comparator is balanced on the edge that its row judges, and a current switched by its
* output moves the other edge, so the hysteresis does not enter the judged threshold.

* A stack midpoint or a switched sink node has only small junctions of its own. When a mirror
* gate rises from rest at the enable edge, the channel charge that the devices draw through
* such a node drives it far above the gate, so each of these nodes carries a small MIM capacitor.

* precharge, first stage high while vpret lies below vref
XPRET precommon pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XPREP1 premirror VREF precommon precommon sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 m=1 mult=1 ad=3 as=3 pd=13 ps=13
XPREP2 prefirst VPRET precommon precommon sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 m=1 mult=1 ad=3 as=3 pd=13 ps=13
XPREN3A premirror premirror pren3s1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=1 mult=1 ad=1 as=1 pd=5 ps=5 $ two 2/20 in series, long for a low gm
XPREN3B pren3s1 premirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XPREN4A prefirst premirror pren4s1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XPREN4B pren4s1 premirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XCPREN3 pren3s1 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1 $ 35 fF
XCPREN4 pren4s1 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XPREN5 presecond prefirst GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3 $ the load's w/l on a small gate, which keeps the first stage fast
XPREP5 presecond pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XPREI1 PRE presecond VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XPREI2 PRE presecond GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XPREI3 preb PRE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XPREI4 preb PRE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XPREH1 prefirst preb prehyst GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XPREH2 prehyst IBMON GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4.2 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ 0.2 uA holds the first stage low until vpret is about 46 mV under vref (100 mV at the cell)
XCPREH prehyst GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XPREO1 prefirst holdfirst GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XPREO2 presecond holdsecond VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* recharge, first stage high while vrcht lies below vref
XRCHT rchcommon pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XRCHP1 rchmirror VREF rchcommon VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 m=2 mult=2 ad=10 as=10 pd=41 ps=41 $ 600 um2 a side, because the offset counts 3.4 times at the cell
XRCHP2 rchfirst VRCHT rchcommon VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=15 m=2 mult=2 ad=10 as=10 pd=41 ps=41 $ body on vin, so the rise of rchcommon after EN does not reach the cv divider through the gate
XRCHN3A rchmirror rchmirror rchn3s1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XRCHN3B rchn3s1 rchmirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XRCHN4A rchfirst rchmirror rchn4s1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XRCHN4B rchn4s1 rchmirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XCRCHN3 rchn3s1 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XCRCHN4 rchn4s1 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XRCHN5 rchsecond rchfirst GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3 $ the load's w/l on a small gate, which keeps the first stage fast
XRCHP5 rchsecond pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XRCHI1 RCH rchsecond VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XRCHI2 RCH rchsecond GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XRCHH1 rchmirror RCH rchhyst GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XRCHH2A rchhyst IBMON rchh2s1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=14 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ 3 % of the tail, about 6 mV at the tap (20 mV at the cell)
XRCHH2B rchh2s1 IBMON GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=14 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCRCHH rchhyst GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XCRCHH2 rchh2s1 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XRCHO1 rchfirst holdfirst GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XRCHO2 rchsecond holdsecond VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3

* termination, first stage high while isns lies below a tenth of vctl
XTERMT termcommon pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XTERMP1 termmirror tenth termcommon VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 m=8 mult=8 ad=10 as=10 pd=41 ps=41 $ 3200 um2 a side for an offset sigma near 0.3 mV
XTERMP2 termfirst ISNS termcommon VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=20 m=8 mult=8 ad=10 as=10 pd=41 ps=41 $ body on vin, which lifts the source clear of the load's gate with the input near 0 V
XTERMN3A termmirror termmirror termn3s1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=4 mult=4 ad=1 as=1 pd=5 ps=5 $ five 8/20 in series, 800 um2 at a low gm
XTERMN3B termn3s1 termmirror termn3s2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=4 mult=4 ad=1 as=1 pd=5 ps=5
XTERMN3C termn3s2 termmirror termn3s3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=4 mult=4 ad=1 as=1 pd=5 ps=5
XTERMN3D termn3s3 termmirror termn3s4 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=4 mult=4 ad=1 as=1 pd=5 ps=5
XTERMN3E termn3s4 termmirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=4 mult=4 ad=1 as=1 pd=5 ps=5
XTERMN4A termfirst termmirror termn4s1 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=4 mult=4 ad=1 as=1 pd=5 ps=5
XTERMN4B termn4s1 termmirror termn4s2 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=4 mult=4 ad=1 as=1 pd=5 ps=5
XTERMN4C termn4s2 termmirror termn4s3 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=4 mult=4 ad=1 as=1 pd=5 ps=5
XTERMN4D termn4s3 termmirror termn4s4 GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=4 mult=4 ad=1 as=1 pd=5 ps=5
XTERMN4E termn4s4 termmirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=20 m=4 mult=4 ad=1 as=1 pd=5 ps=5
XCTERMN31 termn3s1 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XCTERMN32 termn3s2 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XCTERMN33 termn3s3 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XCTERMN34 termn3s4 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XCTERMN41 termn4s1 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XCTERMN42 termn4s2 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XCTERMN43 termn4s3 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XCTERMN44 termn4s4 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XTERMN5 termsecond termfirst GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=20 m=1 mult=1 ad=0.8 as=0.8 pd=4.2 ps=4.2 $ the load's w/l on a small gate, which keeps the first stage fast
XTERMP5 termsecond pbias VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XTERMI1 TERM termsecond VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XTERMI2 TERM termsecond GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XTERMH1 termmirror TERM termhyst GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XTERMH2A termhyst IBMON termh2s1 GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ 2 % of the tail, about 2 mV of hysteresis
XTERMH2B termh2s1 IBMON GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XCTERMH termhyst GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XCTERMH2 termh2s1 GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=1 mult=1
XTERMO1 termfirst holdfirst GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XTERMO2 termsecond holdsecond VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
.ends
