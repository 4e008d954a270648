model comparison, whole charger soft start at {current_ma} mA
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
VREF refsrc 0 {vref}
RREF refsrc vref 10k
RG1 vg1 0 1k
VBATT cellnode 0 {cell}
RCELL bat cellnode 1
XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

* The first pulse discharges the detector's timing node and the pulses hold it low. The node is
* driven so, which saves the 13.56 MHz steps of a run with pulses.
VHOLD xtop.xlink.vb 0 PWL(0 {vdd} {start} {vdd} {start_edge} 0)

.save i(VBATT) v(xtop.en) v(vin) v(xtop.xmon.preb)
.control
set num_threads=1
tran 20n {stop} 0 100n
let pre = v(vin) - v(xtop.xmon.preb)
let final = pre[length(pre) - 1]
let input = v(vin)
let limit = 0.5*input[length(input) - 1]
echo "pre_v = $&final"
if final > limit
  echo "error: PRE is asserted at the end of the soft start, so the run is in precharge"
  quit 1
end
let time_s = time
let ibat_a = i(VBATT)
let en_v = v(xtop.en)
set wr_singlescale
set wr_vecnames
wrdata {table} time_s ibat_a en_v
.endc
.end
