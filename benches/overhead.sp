overhead current at 10 mA with the link running
.include spice/chg_top.spice
.include benches/logic_reset.sp

* KLU takes 7 to 25% less time than the default sparse solver here, and the figures agree
.option klu

VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 {vdd18}
RRANGE rangesrc range 1k
VCTL ctlsrc 0 1.0
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k

* rectifier gate pulses from 1 us. This bench keeps a PULSE source: the gate current is read from
* the source, and the sparse points of the breakpoint-free source in benches/pulses.sp read it
* about a quarter low (1.35 against 1.75 uA at tt).
VG1 gatesrc 0 PULSE(0 {vdd} 1u 2n 2n 34.87n 73.75n)
RG1 gatesrc vg1 1k

VBATT cellnode 0 3.8
RCELL bat cellnode 1

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

* Currents are averaged over 136 whole pulse periods at the end of the run, after the soft start,
* and the window before it must agree within 1%, so a run that has not settled prints no figure.
.save i(VVIN) i(VBATT) i(VG1)
.control
set num_threads=1
tran 2n 100u 0 10n
let sourced = -i(VG1)*pos(-i(VG1))
meas tran input avg i(VVIN) from=89.97u to=100u
meas tran battery avg i(VBATT) from=89.97u to=100u
meas tran earlier avg i(VVIN) from=79.94u to=89.97u
meas tran gate avg sourced from=89.97u to=100u
let overhead = 1e6*(-input - battery)
let charge = 1e3*battery
let gate_ua = 1e6*gate
let drift = abs(input - earlier)/abs(input)
if drift > 0.01
  echo "overhead: the input current moved by more than 1% between the last two windows"
else
  echo "iq_ua = $&overhead"
  echo "vg1_ua = $&gate_ua"
end
echo "ibat_ma = $&charge"
.endc
.end
