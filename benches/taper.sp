cv taper on both ranges, battery source swept through the cv point
.include spice/chg_top.spice
.include benches/logic_reset.sp

VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 0
RRANGE rangesrc range 1k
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

* low range at its 2 mA top, then the high range at 10 mA, each coarse and then fine at the knee
dc VBATT 4.10 4.30 10m
let vbat = v(bat)
let ibat = i(VBATT)
wrdata taper_low_coarse.dat vbat ibat
dc VBATT 4.194 4.201 0.1m
let vbat = v(bat)
let ibat = i(VBATT)
wrdata taper_low.dat vbat ibat
meas dc knee_low find v(bat) when i(VBATT)=1m fall=1
echo "knee_low_v = $&knee_low"

let found = v(vdd18)
alter VRANGE dc = $&found
alter VCTL dc = 1.0
dc VBATT 4.10 4.30 10m
let vbat = v(bat)
let ibat = i(VBATT)
wrdata taper_high_coarse.dat vbat ibat
dc VBATT 4.185 4.199 0.1m
let vbat = v(bat)
let ibat = i(VBATT)
wrdata taper_high.dat vbat ibat
meas dc knee_high find v(bat) when i(VBATT)=5m fall=1
echo "knee_high_v = $&knee_high"
.endc
.end
