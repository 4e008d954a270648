model comparison, whole charger at {current_ma} mA
.include "{header}"
.include "{netlist}"
.include "{root}/spice/chg_top.spice"
.include "{root}/benches/logic_reset.sp"

VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 {range_level}
RRANGE rangesrc range 1k
VCTL ctlsrc 0 {vctl}
RCTL ctlsrc vctl 10k
VREF refsrc 0 {vref_cc}
RREF refsrc vref 10k
RG1 vg1 0 1k
VBATT cellnode 0 {cc_bat}
RCELL bat cellnode 1
XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

* the detector has no DC on-state, so vb is held at 0 V as running pulses would keep it
VHOLD xtop.xlink.vb 0 0

.control
set num_threads=1
op
* the source behind the cell's 1 ohm is moved so the pins see the headroom exactly
repeat 3
  let found = v(vin) - {headroom} - i(VBATT)*1
  alter VBATT dc = $&found
  op
end
let pre = v(vin) - v(xtop.xmon.preb)
echo "pre_v = $&pre"
if pre > 0.5*v(vin)
  echo "error: PRE is asserted, so the run is in precharge"
  quit 1
end
let found = i(VBATT)
echo "ibat_a = $&found"
let found = v(vin)
echo "vin_v = $&found"
let found = v(bat)
echo "bat_v = $&found"
let found = v(vctl)
echo "vctl_v = $&found"
let found = v(vref)
echo "vref_v = $&found"
let found = v(vdd18)
echo "vdd18_v = $&found"
let found = v(xtop.isns)/@r.xtop.xiset.xrset.rbody[i]
echo "rset_ohm = $&found"
.endc
.end
