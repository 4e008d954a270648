link detector with the pass gate load, pulses on, off for 100 us and on again
.include spice/chg_top.spice
.include benches/logic_reset.sp

* KLU takes 7 to 25% less time than the default sparse solver here, and the figures agree
.option klu

* input held at 5 V by storage
VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 {vdd18}
RRANGE rangesrc range 1k
VCTL ctlsrc 0 0.5
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k

VBATT cellnode 0 3.8
RCELL bat cellnode 1

* first burst from the full off state and resting low, second after 100 us off and resting high
.include benches/pulses.sp
BBURST burst2 0 V = vdd*(pulse_phase(5u, 400) + pulse_phase(134.5u, 400))
VREST gatesrc burst2 PWL(0 0 164.0u 0 164.002u {vdd})
RG1 gatesrc vg1 1k

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

.save v(vg1) v(xtop.en) v(vin) v(xtop.vhi) v(xtop.ga) v(xtop.gb)
.control
set num_threads=1
tran 2n 250u 0 10n
let vg1 = v(vg1)
let en = v(xtop.en)
let vin = v(vin)
let vhi = v(xtop.vhi)
let ga = v(xtop.ga)
let gb = v(xtop.gb)
set wr_singlescale
set wr_vecnames
wrdata link.dat vg1 en vin vhi ga gb
.endc
.end
