copy error at 0.8 V headroom, 1 mA on the low range and 10 mA on the high range
.include spice/chg_top.spice
.include benches/logic_reset.sp

VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 0
RRANGE rangesrc range 1k
VCTL ctlsrc 0 0.4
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

* KLU takes about a quarter less time than the default sparse solver in these operating points
.option klu

.control
set num_threads=1

* VCTL is first set from the simulated R_SET, then scaled by the battery current, so each case
* runs at exactly its current. The source behind the cell's 1 ohm is moved so the pins see 0.8 V.
* At the slow corner R_SET is high, and 10 mA then needs VCTL above 1.0 V, the top of its range.
* The case table lives in the constants plot, because each op starts a plot of its own.
setplot const
compose crange values 0 1
compose ctarget values 1m 10m
compose cratio values 500 2000

let found = @vd18[dc]
set logic = $&found

foreach case 0 1
  let found = crange[$case]*$logic
  alter VRANGE dc = $&found
  op
  let found = ctarget[$case]*v(xtop.isns)/(cratio[$case]*@r.xtop.xiset.xrset.rbody[i])
  set control = $&found
  alter VCTL dc = $control
  repeat 3
    op
    let found = $control*ctarget[$case]/i(VBATT)
    set control = $&found
    alter VCTL dc = $control
    let found = v(vin) - 0.8 - ctarget[$case]*1
    alter VBATT dc = $&found
  end
  op
  let pre = v(vin) - v(xtop.xmon.preb)
  echo "pre_v = $&pre"
  if pre > 0.5*v(vin)
    echo "error: PRE is asserted, so the run is in precharge"
    quit 1
  end
  let error = 100*(i(VBATT)/(cratio[$case]*@r.xtop.xiset.xrset.rbody[i]) - 1)
  let margin = v(xtop.vcvl) - v(vctl)
  let ran = 1e3*i(VBATT)
  let headroom = v(vin) - v(bat)
  echo "vcvl_over_vctl_v = $&margin"
  if $case > 0
    echo "error_10ma_pct = $&error"
    echo "ibat_10ma_ma = $&ran"
    echo "headroom_10ma_v = $&headroom"
    echo "vctl_10ma_v = $control"
  else
    echo "error_1ma_pct = $&error"
    echo "ibat_1ma_ma = $&ran"
    echo "headroom_1ma_v = $&headroom"
    echo "vctl_1ma_v = $control"
  end
end
.endc
.end
