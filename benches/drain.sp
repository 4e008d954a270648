battery drain with the link off and the input pulled to 0 V through the rectifier load
.include spice/chg_top.spice
.include benches/logic_reset.sp

* rectifier as a current into its storage and load, stopped at 5 us
IRECT 0 vin PWL(0 {vdd/2k} 5u {vdd/2k} 6u 0)
CSTORE vin 0 10n
RLOAD vin 0 2k

VD18 vdd18 0 {vdd18}
RRANGE range 0 1k
VCTL ctlsrc 0 1.0
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k
RG1 vg1 0 1k

VBATT cellnode 0 4.2
RCELL bat cellnode 1

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

.save v(vin) i(VBATT) v(xtop.ga) v(xtop.gb) v(bat)
.control
set num_threads=1
tran 20n 250u
meas tran battery avg i(VBATT) from=230u to=250u
meas tran input find v(vin) at=250u
meas tran gate_a find v(xtop.ga) at=250u
meas tran gate_b find v(xtop.gb) at=250u
meas tran pin find v(bat) at=250u
let drain = -1e9*battery
let input_mv = 1e3*input
let gate_gap = 1e3*(pin - min(gate_a, gate_b))
echo "ibat_na = $&drain"
echo "vin_end_mv = $&input_mv"
echo "gate_below_bat_mv = $&gate_gap"
.endc
.end
