model comparison, whole charger with a full cell and in the cv taper
.include "{header}"
.include "{netlist}"
.include "{root}/spice/chg_top.spice"
.include "{root}/benches/logic_reset.sp"

VVIN vin 0 {vin}
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 {vdd18}
RRANGE rangesrc range 1k
VCTL ctlsrc 0 {vctl}
RCTL ctlsrc vctl 10k
VREF refsrc 0 {vref}
RREF refsrc vref 10k
RG1 vg1 0 1k
VBATT cellnode 0 {full_cell}
RCELL bat cellnode 1
XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

* the detector has no DC on-state, so vb is held at 0 V as running pulses would keep it
VHOLD xtop.xlink.vb 0 0

.control
set num_threads=1

* full cell
op
let pre = v(vin) - v(xtop.xmon.preb)
echo "pre_v = $&pre"
if pre > 0.5*v(vin)
  echo "error: PRE is asserted with the full cell, so the run is in precharge"
  quit 1
end
let found = i(VBATT)
echo "full_ibat_a = $&found"
let found = v(bat)
echo "full_bat_v = $&found"
let found = v(vin)
echo "vin_v = $&found"
let found = v(vctl)
echo "vctl_v = $&found"
let found = v(vref)
echo "vref_v = $&found"
let found = v(vdd18)
echo "vdd18_v = $&found"

* cc current below the cv point
alter VBATT dc = {cc_cell}
op
let found = i(VBATT)
echo "cc_ibat_a = $&found"
set target = $&found
let found = v(bat)
echo "cc_bat_v = $&found"

* The source is bisected until the cell takes half the cc current. The bisection counts
* microvolts above the cc cell, because a control variable keeps six digits.
let found = 0.5*$target
set target = $&found
set lowest = 0
set highest = {taper_span_uv}
repeat {bisections}
  let found = ($lowest + $highest)/2
  set middle = $&found
  let source = {cc_cell} + 1e-6*$middle
  alter VBATT dc = source
  op
  if i(VBATT) > $target
    set lowest = $middle
  else
    set highest = $middle
  end
end
let pre = v(vin) - v(xtop.xmon.preb)
echo "pre_v = $&pre"
if pre > 0.5*v(vin)
  echo "error: PRE is asserted in the taper, so the run is in precharge"
  quit 1
end
let found = i(VBATT)
echo "taper_ibat_a = $&found"
let found = v(bat)
echo "taper_bat_v = $&found"
.endc
.end
