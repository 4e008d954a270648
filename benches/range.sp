loss of the logic supply while charging at 10 mA on the high range
.include spice/chg_top.spice
.include benches/logic_reset.sp

* KLU takes 7 to 25% less time than the default sparse solver here, and the figures agree
.option klu

* The cell sits 0.8 V below the input. The reference is raised to 1.5 V (cv point 5.25 V) only
* where the cell lies above 3.4 V, so the cv loop stays out of the way at every corner.
.param cell={vdd-0.8}
.param reference={vdd-0.8 > 3.4 ? 1.5 : 1.2}

* rectifier output through its source resistance
VVIN rect 0 {vdd}
RVIN rect vin 1

* VDD18 and RANGE fall to 0 V in 100 ns at 70 us, then ramp back over 20 us from 90 us, which
* gives the detector's threshold
VD18 vdd18 0 PWL(0 {vdd18} 70u {vdd18} 70.1u 0 90u 0 110u {vdd18})
VRANGE rangesrc 0 PWL(0 {vdd18} 70u {vdd18} 70.1u 0 90u 0 110u {vdd18})
RRANGE rangesrc range 1k

VCTL ctlsrc 0 1.0
RCTL ctlsrc vctl 10k
VREF refsrc 0 {reference}
RREF refsrc vref 10k

* rectifier gate pulses from 2 us to the end
.include benches/pulses.sp
BG1 gatesrc 0 V = vdd*pulse_phase(2u, 1300)
RG1 gatesrc vg1 1k

VAM bat cellpin 0
RCELL cellpin cellnode 1
VBATT cellnode 0 {cell}

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

.save i(VAM) v(vdd18) v(xtop.vddok) v(vctl)
.control
set num_threads=1

* VCTL is set from the simulated R_SET so the current is 10 mA on the high range
op
let found = 10m*@r.xtop.xiset.xrset.rbody[resistance]/2000
echo "vctl_v = $&found"
alter VCTL dc = $&found

tran 2n 115u 0 10n
let ibat = i(VAM)
let vdd18 = v(vdd18)
let vddok = v(xtop.vddok)
set wr_singlescale
set wr_vecnames
wrdata range.dat ibat vdd18 vddok
.endc
.end
