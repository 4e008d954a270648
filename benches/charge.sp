whole charger from link on through cc into cv and link off
.include spice/chg_top.spice
.include benches/logic_reset.sp

* KLU takes 7 to 25% less time than the default sparse solver here, and the figures agree
.option klu

* 5 mA on the high range into a 20 uF cell started 20 mV below the cv point. So near the cv
* point the current takes about 90 us to settle after the first pulse, then the cell rises
* 0.25 mV/us. That is far faster than a real cell, so the pin passes the cv point by the lag of
* the cv amplifier.
.param cell=20u start=4.18

* rectifier output and logic supply
VVIN rect 0 {vdd}
RVIN rect vin 1
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 {vdd18}
RRANGE rangesrc range 1k

* control voltage and reference through their source impedances
VCTL ctlsrc 0 0.5
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k

* rectifier gate pulses, 13.56 MHz, 3900 periods from 2 us
.include benches/pulses.sp
BG1 gatesrc 0 V = vdd*pulse_phase(2u, 3900)
RG1 gatesrc vg1 1k

* battery model
VAM bat cellpin 0
RCELL cellpin cellnode 1
CCELL cellnode 0 {cell} IC={start}

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

.ic v(cellnode)={start}
.save v(bat) i(VAM) v(vg1)
.control
set num_threads=1
tran 2n 305u 0 10n
let vbat = v(bat)
let ibat = i(VAM)
let ideal = 0*ibat + 2000*@vctl[dc]/2e5
let vg1 = v(vg1)
set wr_singlescale
set wr_vecnames
wrdata charge.dat vbat ibat ideal vg1
.endc
.end
