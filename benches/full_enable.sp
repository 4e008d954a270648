full cell at enable on the high range: the pass array must stay off from the first pulse on
.include spice/chg_top.spice
.include benches/logic_reset.sp

* KLU takes 7 to 25% less time than the default sparse solver here, and the figures agree
.option klu

VVIN rect 0 {vdd}
RVIN rect vin 1
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 {vdd18}
RRANGE rangesrc range 1k
VCTL ctlsrc 0 1.0
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k

* rectifier gate pulses from 2 us
.include benches/pulses.sp
BG1 gatesrc 0 V = vdd*pulse_phase(2u, 1e6)
RG1 gatesrc vg1 1k

* cell 50 mV above the cv point
VBATT cellnode 0 4.25
RCELL bat cellnode 1

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

* current into the cell; the cv divider takes about 1.5 uA from it while the link runs
.save i(VBATT) v(vg1)
.control
set num_threads=1
tran 2n 80u 0 10n
let ibat = i(VBATT)
let vg1 = v(vg1)
set wr_singlescale
set wr_vecnames
wrdata full_enable.dat ibat vg1
.endc
.end
