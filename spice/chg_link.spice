.subckt chg_link VIN VHI VG1 VLEAK REV HOLD EN ENB CHG CHGB GA GB GND

* edge coupling
XCC vg VG1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1 $ 20 fF, about 1.5 uA from the gate driver at 13.56 MHz
XRG vg GND GND sky130_fd_pr__res_high_po w=0.35 l=451 $ about 450 kohm, near 9 ns with the coupling cap
* vg is reached only through XCC, so every VG1 fall drives it below GND by most of the step.
* The drain junction and channel of a gate-grounded NMOS hold it near -0.6 V, and the cascode
* keeps VIN off the drain of XMD, so the gate of XMD sees at most VIN less a threshold. The kit's
* pw2nd diode in this place stopped the startup and link runs with a timestep too small.
XCL vg GND GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XMD discharge vg GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XMK drop VIN discharge GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
* The discharge is slowed to about 20 ns, because a full VIN step on vb within a nanosecond
* pulled the Schmitt output below GND and overstressed the gate of XGP1.
XRD vb drop GND sky130_fd_pr__res_high_po w=0.35 l=60 $ about 60 kohm

* running leak, six in series give about 150 nA from the 1 uA mirror
XML1 leak1 VLEAK VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XML2 leak2 VLEAK leak1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XML3 leak3 VLEAK leak2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XML4 leak4 VLEAK leak3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XML5 leak5 VLEAK leak4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XML6 vb VLEAK leak5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5

* off-state hold
* The hold path is switched by EN rather than always on, so that it draws nothing while the
* charger runs and leaves the pull-off time to the running leak alone.
XMO offleak EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1 mult=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XRO offleak vb GND sky130_fd_pr__res_high_po w=0.35 l=2734 $ 2.7 Mohm, about 12 times the running leak at 5 V

* timing capacitor
* The capacitor returns to VIN, not GND, so that a fast rise of VIN carries vb with it and
* cannot release the gate without pulses.
XCB vb VIN sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3 $ 10 us from the last pulse to the upper threshold

* schmitt trigger
XSP1 sp1 vb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XSP2 sp vb sp1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XSP3 GND sp sp1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XSN1 sn1 vb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3 $ long, limits the crossover current of the slow ramp
XSN2 sp vb sn1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XSN3 VIN sp sn1 GND sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=4 m=1 mult=1 ad=0.75 as=0.75 pd=4 ps=4 $ sets the upper threshold near 0.65 VIN

* reverse gating
XRP revb REV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XRN revb REV GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
XGP1 ENB sp VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XGP2 ENB revb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XGN1 ENB sp nand GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XGN2 nand revb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5

* enable driver
XEP EN ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 m=1 mult=1 ad=2 as=2 pd=9 ps=9
XEN EN ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5

* charge enable, EN and not HOLD
* CHGB falls before CHG rises, as ENB does before EN, so the chg_iset clamp lets go of the driver
* before its first stage starts.
XHP holdb HOLD VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1 mult=1 ad=0.5 as=0.5 pd=3 ps=3
XHN holdb HOLD GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2
XCP1 CHGB EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XCP2 CHGB holdb VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XCN1 CHGB EN chgn GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XCN2 chgn holdb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XBP CHG CHGB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 m=1 mult=1 ad=2 as=2 pd=9 ps=9
XBN CHG CHGB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 m=1 mult=1 ad=0.25 as=0.25 pd=2 ps=2 $ weak, a fast fall pulled the range select node below GND

* gate pull-ups
XPA GA CHG VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 m=1 mult=1 ad=2 as=2 pd=9 ps=9
XPB GB CHG VHI VHI sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 m=1 mult=1 ad=4 as=4 pd=17 ps=17

.ends
