bias start-up from the enable edge, on a 100 us input ramp and on a re-enable at full input
.include spice/chg_top.spice
.include benches/logic_reset.sp

* KLU takes 7 to 25% less time than the default sparse solver here, and the figures agree
.option klu

VVIN vin 0 PWL(0 0 100u {vdd})
VD18 vdd18 0 {vdd18}
RRANGE range 0 1k
VCTL ctlsrc 0 0.5
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k

* cell at its lowest voltage, so the input passes it early at every corner
VBATT cellnode 0 3.0
RCELL bat cellnode 1

* rectifier gate pulses follow the input as it rises, stop at 130 us and restart at 245 us, so the
* charger is off for at least 100 us before the second enable
.include benches/pulses.sp
BPHASE phase 0 V = pulse_phase(0, 1e6)
VGATE gate 0 PWL(0 1 130u 1 130.002u 0 245u 0 245.002u 1)
BG1 gatesrc 0 V = v(vin)*v(phase)*v(gate)
RG1 gatesrc vg1 1k

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

.save v(xtop.xbias.rtop) v(xtop.en) v(vin)
.control
set num_threads=1
tran 2n 285u 0 10n
* the voltage on the beta multiplier resistor stands for the bias current
let bias = v(xtop.xbias.rtop)
let en = v(xtop.en)
let vin = v(vin)
set wr_singlescale
set wr_vecnames
wrdata startup.dat bias en vin
.endc
.end
