model comparison, whole charger with the link off at steady input levels
.include "{header}"
.include "{netlist}"
.include "{root}/spice/chg_top.spice"
.include "{root}/benches/logic_reset.sp"

* input held at each level for {hold_us} us through the rectifier's storage
VVIN insrc 0 PWL({input_steps})
RVIN insrc vin 10
CSTORE vin 0 10n

VD18 vdd18 0 {vdd18}
RRANGE range 0 1k
VCTL ctlsrc 0 1.0
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k
RG1 vg1 0 1k
VBATT cellnode 0 {cell}
RCELL bat cellnode 1
XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

.save v(vin) v(bat) i(VBATT)
.control
set num_threads=1
tran 20n {stop} 0 100n
let time_s = time
let vin_v = v(vin)
let bat_v = v(bat)
let drain_a = -i(VBATT)
set wr_singlescale
set wr_vecnames
wrdata {table} time_s vin_v bat_v drain_a
.endc
.end
