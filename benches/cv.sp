cv point at 1 mA, battery source swept through the hand-over
.include spice/chg_top.spice
.include benches/logic_reset.sp

VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
RRANGE range 0 1k

* current limited to 2 mA on the low range
VCTL ctlsrc 0 0.8
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k
RG1 vg1 0 1k

VBATT cellnode 0 4.1
RCELL bat cellnode 1

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset
* the detector has no DC on-state, so vb is held at 0 V as running pulses would keep it
VHOLD xtop.xlink.vb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* coarse sweep over the whole range, then a fine one around its 1 mA crossing
dc VBATT 4.10 4.30 10m
let vbat = v(bat)
let ibat = i(VBATT)
wrdata cv_coarse.dat vbat ibat
meas dc coarse find v(bat) when i(VBATT)=1m fall=1
let low = coarse - 0.007
let high = coarse + 0.005
set low = $&low
set high = $&high
dc VBATT $low $high 0.5m
let vbat = v(bat)
let ibat = i(VBATT)
wrdata cv.dat vbat ibat
.endc
.end
