set-current error at VCTL 0.2 V, 0.5 mA on the low range and 2 mA on the high range
.include spice/chg_top.spice
.include benches/logic_reset.sp

VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 0
RRANGE rangesrc range 1k
VCTL ctlsrc 0 0.2
RCTL ctlsrc vctl 10k

* The reference is raised to 1.5 V, which puts the cv point at 5.25 V, so the current loop sets
* the current. Where the cell sits below 3.4 V (the slow corner) it stays at 1.2 V, because the
* precharge threshold scales with it and lies at 3.25 V at 1.5 V. The 4.2 V cv point there
* already lies above the input.
VREF refsrc 0 {vdd-0.8 < 3.4 ? 1.2 : 1.5}
RREF refsrc vref 10k
RG1 vg1 0 1k

VBATT cellnode 0 {vdd-0.8}
RCELL bat cellnode 1

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

* the detector has no DC on-state, so vb is held at 0 V as running pulses would keep it
VHOLD xtop.xlink.vb 0 0

* KLU gives the figures of the default sparse solver here, and took a quarter less time in the
* copy bench's operating points
.option klu

.control
set num_threads=1

* R_SET is read back from the run as V(ISNS) over its own current
op
let pre = v(vin) - v(xtop.xmon.preb)
echo "pre_v = $&pre"
if pre > 0.5*v(vin)
  echo "error: PRE is asserted on the low range, so the run is in precharge"
  quit 1
end
let rset = v(xtop.isns)/@r.xtop.xiset.xrset.rbody[i]
let low_error = 100*(i(VBATT)/(500*v(vctl)/rset) - 1)
let low_ma = 1e3*i(VBATT)
let low_rset = 1e-3*rset
let low_offset = 1e3*(v(xtop.isns) - v(vctl))
echo "error_low_pct = $&low_error"
echo "offset_low_mv = $&low_offset"
echo "ibat_low_ma = $&low_ma"
echo "rset_kohm = $&low_rset"

let logic = v(vdd18)
alter VRANGE dc = $&logic
op
let pre = v(vin) - v(xtop.xmon.preb)
echo "pre_v = $&pre"
if pre > 0.5*v(vin)
  echo "error: PRE is asserted on the high range, so the run is in precharge"
  quit 1
end
let rset = v(xtop.isns)/@r.xtop.xiset.xrset.rbody[i]
let high_error = 100*(i(VBATT)/(2000*v(vctl)/rset) - 1)
let high_ma = 1e3*i(VBATT)
let high_offset = 1e3*(v(xtop.isns) - v(vctl))
echo "error_high_pct = $&high_error"
echo "offset_high_mv = $&high_offset"
echo "ibat_high_ma = $&high_ma"
.endc
.end
