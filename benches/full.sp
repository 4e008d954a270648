full cell on the high range with the link running: the cv loop must turn the pass array off
.include spice/chg_top.spice
.include benches/logic_reset.sp

VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 {vdd18}
RRANGE rangesrc range 1k
VCTL ctlsrc 0 1.0
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k
RG1 vg1 0 1k

* cell 50 mV above the cv point
VBATT cellnode 0 4.25
RCELL bat cellnode 1

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

* the detector has no DC on-state, so vb is held at 0 V as running pulses would keep it
VHOLD xtop.xlink.vb 0 0

.control
set num_threads=1
op
* pass current from the sense current and the array ratio
let pass = 1e6*2000*@r.xtop.xiset.xrset.rbody[i]
let cell = 1e6*i(VBATT)
let floor = v(xtop.vcvl)
echo "pass_ua = $&pass"
echo "cell_ua = $&cell"
echo "vcvl_v = $&floor"
.endc
.end
