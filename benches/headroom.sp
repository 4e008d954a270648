cc current at 10 mA with 300 mV against 500 mV of headroom at the pins
.include spice/chg_top.spice
.include benches/logic_reset.sp

VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 {vdd18}
RRANGE rangesrc range 1k
VCTL ctlsrc 0 1.0
RCTL ctlsrc vctl 10k
* The reference is raised to 1.5 V, which puts the cv point at 5.25 V, so the current loop sets
* the current. Where the cell sits below 3.4 V (the slow corner) it stays at 1.2 V, because the
* precharge threshold scales with it and lies at 3.25 V at 1.5 V. The 4.2 V cv point there
* already lies above the input.
VREF refsrc 0 {vdd-0.5 < 3.4 ? 1.2 : 1.5}
RREF refsrc vref 10k
RG1 vg1 0 1k

VBATT cellnode 0 {vdd-0.5}
RCELL bat cellnode 1

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset
* the detector has no DC on-state, so vb is held at 0 V as running pulses would keep it
VHOLD xtop.xlink.vb 0 0

.control
set num_threads=1

* VCTL is set from the simulated R_SET and then scaled by the battery current, so the wide case
* runs at exactly 10 mA; at the slow corner this takes VCTL above 1.0 V, the top of its range.
* The source behind the cell's 1 ohm is moved each time so the pins see the headroom.
op
let found = 10m*v(xtop.isns)/(2000*@r.xtop.xiset.xrset.rbody[i])
set control = $&found
alter VCTL dc = $control
repeat 3
  op
  let found = $control*10m/i(VBATT)
  set control = $&found
  alter VCTL dc = $control
  let found = v(vin) - 0.5 - 10m*1
  alter VBATT dc = $&found
end
op
let pre = v(vin) - v(xtop.xmon.preb)
echo "pre_v = $&pre"
if pre > 0.5*v(vin)
  echo "error: PRE is asserted in the wide case, so the run is in precharge"
  quit 1
end
let found = i(VBATT)
set wide = $&found
let found = v(vin) - v(bat)
set wide_headroom = $&found

* narrow case at the same VCTL
repeat 3
  let found = v(vin) - 0.3 - i(VBATT)*1
  alter VBATT dc = $&found
  op
end
let pre = v(vin) - v(xtop.xmon.preb)
echo "pre_narrow_v = $&pre"
if pre > 0.5*v(vin)
  echo "error: PRE is asserted in the narrow case, so the run is in precharge"
  quit 1
end
let droop = 100*(i(VBATT)/$wide - 1)
let wide_ma = 1e3*$wide
let narrow_ma = 1e3*i(VBATT)
let narrow_headroom = v(vin) - v(bat)
echo "droop_pct = $&droop"
echo "ibat_wide_ma = $&wide_ma"
echo "ibat_narrow_ma = $&narrow_ma"
echo "headroom_wide_v = $wide_headroom"
echo "headroom_narrow_v = $&narrow_headroom"
echo "vctl_v = $control"
.endc
.end
