cv point at 1 mA, battery source searched through the hand-over
.include spice/chg_top.spice
.include benches/logic_reset.sp

* KLU takes less time than the default sparse solver here, with the same figures
.option klu

VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
RRANGE range 0 1k

* current limited to 2 mA on the low range
VCTL ctlsrc 0 0.8
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k
RG1 vg1 0 1k

VBATT cellnode 0 4.1
RCELL bat cellnode 1

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset
* the detector has no DC on-state, so vb is held at 0 V as running pulses would keep it
VHOLD xtop.xlink.vb 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The 1 mA crossing is bracketed by halving the battery source's range, each level its own
* operating point. Under the kit's HSPICE compatibility every point of the whole charger goes
* through gmin stepping, in a dc sweep as well, so twelve points cost a fifth of a coarse and a
* fine sweep. Ten halvings leave 0.2 mV of source between the points either side of the crossing.
unset appendwrite
foreach level 4.10 4.30
  alter VBATT dc = $level
  op
  let source = v(cellnode)
  let vbat = v(bat)
  let ibat = i(VBATT)
  wrdata cv_search.dat source vbat ibat
  set appendwrite
  unset wr_vecnames
end

set low = 4.10
set high = 4.30
repeat 10
  let found = ($low + $high)/2
  set level = $&found
  alter VBATT dc = $level
  op
  let source = v(cellnode)
  let vbat = v(bat)
  let ibat = i(VBATT)
  wrdata cv_search.dat source vbat ibat
  if ibat > 1e-3
    set low = $level
  else
    set high = $level
  end
end
.endc
.end
