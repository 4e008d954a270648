well rail while the input ramps 0 to 5.5 to 0 V against a 3.0 and a 4.2 V cell, and at an input cut while charging at 10 mA
.include spice/chg_top.spice
.include benches/logic_reset.sp

* KLU takes 7 to 25% less time than the default sparse solver here, and the figures agree
.option klu

* rectifier output behind 10 ohm with its 10 nF storage
VVIN rect 0 PWL(0 0 100u 5.5 200u 0)
RVIN rect vin 10
CSTORE vin 0 10n
VNOMINAL nominal 0 {vdd}
RNOMINAL nominal 0 1meg
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 0
RRANGE rangesrc range 1k
VCTL ctlsrc 0 0.5
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k

* rectifier gate pulses swing to the rectifier output, and run only in the cut case
.include benches/pulses.sp
BPHASE phase 0 V = pulse_phase(1u, 1e6)
VPULSES pulses 0 0
BG1 gatesrc 0 V = max(v(rect), 0)*v(phase)*v(pulses)
RG1 gatesrc vg1 1k

VBATT cellnode 0 3.0
RCELL bat cellnode 1

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

.save v(vin) v(bat) v(xtop.vhi) i(VBATT) v(nominal) v(vdd18)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input ramps with the link off
tran 20n 200u
let vin = v(vin)
let vbat = v(bat)
let vhi = v(xtop.vhi)
wrdata well_3v0.dat vin vbat vhi

alter VBATT dc = 4.2
tran 20n 200u
let vin = v(vin)
let vbat = v(bat)
let vhi = v(xtop.vhi)
wrdata well_4v2.dat vin vbat vhi

* input cut: 10 mA on the high range into a cell 0.6 V below the input (4.0 V at most), then the
* rectifier source falls to 0 V within 10 ns at 120 us, and the storage discharges through 10 ohm
let found = v(nominal)[0]
set supply = $&found
let found = v(vdd18)[0]
set logic = $&found
let found = $supply - 0.6
if found > 4.0
  let found = 4.0
end
alter VBATT dc = $&found
alter VRANGE dc = $logic
* VCTL scaled by the corner's R_SET against its 200 kohm, so the current is 10 mA at every corner
let found = 1.0*@r.xtop.xiset.xrset.rbody[resistance]/200k
alter VCTL dc = $&found
alter VPULSES dc = 1
alter @VVIN[pwl] = [ 0 $supply 120u $supply 120.01u 0 ]
tran 2n 130u 0 10n
meas tran charge avg i(VBATT) from=115u to=120u
let cut_ma = 1e3*charge
echo "ibat_cut_ma = $&cut_ma"
let vin = v(vin)
let vbat = v(bat)
let vhi = v(xtop.vhi)
wrdata well_cut.dat vin vbat vhi
.endc
.end
