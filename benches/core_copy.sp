core copy error at 10 mA and 0.8 V headroom, the core alone
VVIN vin 0 {vdd}
VBAT bat 0 {vdd-0.8}

* pass gates joined and driven through a resistance, the source found by a sweep below
VGATE gatesrc 0 {vdd-1.5}
RGATE gatesrc gate 10k

* equaliser bias, and the sense current into a copy of R_SET through an ammeter
IBEQ vin ibeq 1u
VSNS isns rsetnode 0
XRSET rsetnode 0 0 sky130_fd_pr__res_high_po w=1 l=615 m=1 mult=1

XCORE vin bat vin gate gate isns ibeq 0 chg_core

.control
set num_threads=1

* The gate source is swept coarsely, then in 0.5 mV steps around the first crossing, and set
* where the pass current crosses 10 mA, so the row runs at 10 mA at every corner and sample.
op
let low = v(vin) - 3.0
let high = v(vin) - 0.3
dc VGATE $&low $&high 20m
meas dc coarse find v(gatesrc) when i(vbat)=10m
let low = coarse - 0.02
let high = coarse + 0.02
dc VGATE $&low $&high 0.5m
meas dc gateset find v(gatesrc) when i(vbat)=10m
let found = gateset
set control = $&found
alter VGATE dc = $control
op
let error = 100*(i(vbat)/(2000*i(vsns)) - 1)
let ran = 1e3*i(vbat)
let sense = 1e6*i(vsns)
echo "copy_error_10ma_pct = $&error"
echo "ibat_ma = $&ran"
echo "isense_ua = $&sense"
echo "gate_v = $control"
.endc
.end
