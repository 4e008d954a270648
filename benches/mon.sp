precharge current and threshold, termination current and recharge threshold of the whole charger
.include spice/chg_top.spice
.include benches/logic_reset.sp

VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 0
RRANGE rangesrc range 1k
VCTL ctlsrc 0 0.2
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k
RG1 vg1 0 1k

* the ramp source is at 0 V in every operating point
VBATT cellsrc 0 2.0
VRAMP cellnode cellsrc pwl(0 0 1 0)
RCELL bat cellnode 1

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

* the detector has no DC on-state, so vb is held at 0 V as running pulses would keep it
VHOLD xtop.xlink.vb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* PRE, TERM and RCH are taken inside chg_mon, PRE as the complement of preb
let found = @vd18[dc]
set logic = $&found
let found = @vvin[dc]
set nominal = $&found

* precharge current, cell at 2.0 V: a fifth of the set current, R_SET read back from the run
* as V(ISNS) over its own current
foreach case 0 1
  if $case > 0
    alter VRANGE dc = $logic
    alter VCTL dc = 1.0
    set ratio = 2000
    set name = high
  else
    alter VRANGE dc = 0
    alter VCTL dc = 0.2
    set ratio = 500
    set name = low
  end
  alter VBATT dc = 2.0
  op
  let rset = v(xtop.isns)/@r.xtop.xiset.xrset.rbody[i]
  let pre = v(vin) - v(xtop.xmon.preb)
  let error = 100*(i(VBATT)/($ratio*v(vctl)/(5*rset)) - 1)
  let current = 1e3*i(VBATT)
  echo "precharge_{$name}_pre_v = $&pre"
  echo "precharge_{$name}_error_pct = $&error"
  echo "precharge_{$name}_ma = $&current"

  * deep cell, at most the set current, with the well holding VHI at VIN
  foreach cell 0 1.5
    alter VBATT dc = $cell
    op
    let rset = v(xtop.isns)/@r.xtop.xiset.xrset.rbody[i]
    let share = 100*i(VBATT)/($ratio*v(vctl)/rset)
    let well = 1e3*(v(xtop.vhi) - v(vin))
    echo "deep_pct = $&share"
    echo "deep_vhi_over_vin_mv = $&well"
  end
end

* Thresholds come from slow ramps of the cell in a transient, because a dc sweep restarts
* a hard point from gmin stepping and loses the comparator's state. The ramps are slow enough
* that the comparators, whose first stages run at 0.5 uA, lag by a few millivolts at most.
save v(bat) v(vin) v(vctl) v(xtop.isns) v(cellnode) v(cellsrc) i(VBATT) v(xtop.xmon.preb) v(xtop.rch) v(xtop.term) v(xtop.vpret) v(xtop.vrcht) v(xtop.xmon.tenth) v(vref)

* precharge threshold, low range, the cell ramped from 2.35 V to 2.80 V and back
alter VRANGE dc = 0
alter VCTL dc = 0.2
alter VBATT dc = 2.35
alter @VRAMP[pwl] = [ 0 0 20u 0 220u 0.45 230u 0.45 430u 0 ]
tran 0.5u 430u 0 1u
let vbat = v(bat)
let pre = v(vin) - v(xtop.xmon.preb)
let input = v(vin)
let ramp = v(cellnode) - v(cellsrc)
let vtap = v(xtop.vpret) - v(vref)
wrdata mon_pre.dat vbat pre input ramp vtap

* recharge threshold, the cell ramped from 4.16 V down to 4.04 V and back over 400 us each way,
* with the input raised to 4.5 V where the corner's input lies below it, so that the cell stays
* under the input
if $nominal < 4.5
  alter VVIN dc = 4.5
end
alter VBATT dc = 4.16
alter @VRAMP[pwl] = [ 0 0 20u 0 420u -0.12 430u -0.12 830u 0 ]
tran 1u 830u 0 2u
let vbat = v(bat)
let rch = v(xtop.rch)
let input = v(vin)
let ramp = v(cellsrc) - v(cellnode)
let vtap = v(xtop.vrcht) - v(vref)
wrdata mon_rch.dat vbat rch input ramp vtap
alter VVIN dc = $nominal

* Termination: the reference is lowered to 0.9 V, which puts the cv point near 3.15 V under
* every corner's input. The cv point is found in an operating point with the cell behind 1 kohm
* (a dc point has no loop to oscillate). With the cell behind 5 ohm, the largest series
* resistance of the cv loop's margin, the source level for a quarter of the set current is
* taken, three secant steps find the level for 0.02 times the set current, and the ramp runs
* between the two over 800 us each way. The current is kept off zero, because the cv output
* recovers slowly from its floor.
alter VREF dc = 0.9
foreach case 0 1
  if $case > 0
    alter VRANGE dc = $logic
    alter VCTL dc = 1.0
    set ratio = 2000
    set name = high
  else
    alter VRANGE dc = 0
    alter VCTL dc = 0.2
    set ratio = 500
    set name = low
  end
  alter @VRAMP[pwl] = [ 0 0 1 0 ]
  alter RCELL resistance = 1000
  alter VBATT dc = 3.0
  op
  let found = $ratio*v(vctl)/(v(xtop.isns)/@r.xtop.xiset.xrset.rbody[i])
  set setting = $&found
  let found = v(bat)
  set point = $&found
  alter RCELL resistance = 5

  let found = $point - 5*0.25*$setting
  set start = $&found
  alter VBATT dc = $start
  op
  let found = i(VBATT)
  set start_current = $&found
  if $start_current < 0.15*$setting
    echo "error: $start_current A at the start of the $name ramp, too close to termination"
    quit 1
  end

  set previous = $start
  set previous_current = $start_current
  let found = $point - 5*0.05*$setting
  set level = $&found
  repeat 3
    alter VBATT dc = $level
    op
    let found = i(VBATT)
    set current = $&found
    let found = $level + (0.02*$setting - $current)*($level - $previous)/($current - $previous_current)
    set previous = $level
    set previous_current = $current
    set level = $&found
  end
  alter VBATT dc = $level
  op
  let found = i(VBATT)
  set stop_current = $&found
  if $stop_current > 0.05*$setting
    echo "error: $stop_current A at the end of the $name ramp, above half the termination level"
    quit 1
  end

  let found = $level - $start
  set span = $&found
  alter VBATT dc = $start
  alter @VRAMP[pwl] = [ 0 0 20u 0 820u $span 830u $span 1630u 0 ]
  tran 1u 1630u 0 2u
  let ibat = i(VBATT)
  let term = v(xtop.term)
  let input = v(vin)
  let ramp = v(cellnode) - v(cellsrc)
  let iset = 0*ibat + $setting
  let sense = v(xtop.isns) - v(xtop.xmon.tenth)
  wrdata mon_term_{$name}.dat ibat term input ramp iset sense
end
.endc
.end
