hold while charging at 10 mA on the high range with the link running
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

VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 {vdd18}
RRANGE rangesrc range 1k
VCTL ctlsrc 0 1.0
RCTL ctlsrc vctl 10k
VREF refsrc 0 {reference}
RREF refsrc vref 10k

* rectifier gate pulses from 2 us to the end
.include benches/pulses.sp
BG1 gatesrc 0 V = vdd*pulse_phase(2u, 3300)
RG1 gatesrc vg1 1k

VAM bat cellpin 0
RCELL cellpin cellnode 1
VBATT cellnode 0 {cell}

* HOLD18 from a kit buffer, high from 130 us to 160 us. The first soft start overshoots by a few
* percent and settles only after about 100 us at the slow corner, so the hold comes after that.
VHS holdsrc 0 PWL(0 0 130u 0 130.1u {vdd18} 160u {vdd18} 160.1u 0)
XHB holdsrc 0 0 vdd18 vdd18 hold18 sky130_fd_sc_hd__buf_1
XLOADS vdd18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_loads

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top

.save i(VAM) v(vin) v(hold18) v(xtop.en) v(xtop.vleak) v(xtop.hold)
.control
set num_threads=1

* VCTL is set from the simulated R_SET so the current is 10 mA on the high range
op
let found = 10m*@r.xtop.xiset.xrset.rbody[resistance]/2000
echo "vctl_v = $&found"
alter VCTL dc = $&found

tran 2n 240u 0 10n
let ibat = i(VAM)
let vin = v(vin)
let hold18 = v(hold18)
let en = v(xtop.en)
let vleak = v(xtop.vleak)
let hold = v(xtop.hold)
set wr_singlescale
set wr_vecnames
wrdata hold.dat ibat vin hold18 en vleak hold
.endc
.end
