reverse current with pulses running while the input sits or falls below the battery
.include spice/chg_top.spice
.include benches/logic_reset.sp

* KLU takes 7 to 25% less time than the default sparse solver here, and the figures agree
.option klu

* 3.0 V against a 4.0 V cell until 40 us, 3.6 V until 85 us, then up to 4.3 V to charge, then down
* through the cell at 5 mV/us
VVIN insrc 0 PWL(0 3.0 40u 3.0 45u 3.6 85u 3.6 95u 4.3 135u 4.3 255u 3.7)
RVIN insrc vin 10
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 {vdd18}
RRANGE rangesrc range 1k
VCTL ctlsrc 0 1.0
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k

VBATT cellnode 0 4.0
RCELL bat cellnode 1

* rectifier gate pulses from 1 us, swinging to the input
.include benches/pulses.sp
BPHASE phase 0 V = pulse_phase(1u, 1e6)
BG1 gatesrc 0 V = v(vin)*v(phase)
RG1 gatesrc vg1 1k

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

.save v(vin) v(bat) i(VBATT)
.control
set num_threads=1
tran 2n 255u 0 10n
let vin = v(vin)
let vbat = v(bat)
let ibatout = -i(VBATT)
let lowend = 0*vin + 40u
let staticend = 0*vin + 85u
set wr_singlescale
set wr_vecnames
wrdata reverse.dat vin vbat ibatout lowend staticend
.endc
.end
