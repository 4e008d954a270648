model block runs, charge-cycle comparators and the precharge switch
.include "{header}"
.include "{netlist}"

* bias, cv divider and chg_mon on the corner's input with EN high
VIN vin 0 {vdd}
VEN en 0 {vdd}
XBIAS vin en ibeq ibcc ibcv ibmon vleak 0 chg_bias
XLEQ ibeq ibeq 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XLCC ibcc ibcc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5

* the ramp sources sit at 0 V in every operating point
VREF vref 0 {cv_vref}
VCELL cellsrc 0 {pre_cell}
VCRAMP cell cellsrc pwl(0 0 1 0)
XCV vin cell vref vcvl vpret vrcht ibcv en 0 chg_cv
VCTL vctl 0 {term_low_vctl}
VSNS isnssrc 0 {term_low_start}
VSRAMP isns isnssrc pwl(0 0 1 0)
XMON vin vctl vset isns vpret vrcht vref ibmon en pre term rch 0 chg_mon

* the level shifters' first stages on the flags
CPRE pre 0 5f
CTERM term 0 5f
CRCH rch 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* precharge switch, cell below the threshold, VCTL in millivolts
alter VCELL dc = {deep_cell}
foreach level {tap_levels}
  let control = 1e-3*$level
  alter VCTL dc = control
  op
  let found = v(vset)
  echo "vset_at_$level = $&found"
  let found = v(pre)
  echo "pre_at_$level = $&found"
end

* precharge and recharge flags over a fall of the cell and back
alter VCTL dc = {term_low_vctl}
alter VCELL dc = {pre_cell}
alter @VCRAMP[pwl] = [ 0 0 10u 0 210u -{pre_span} 220u -{pre_span} 420u 0 ]
tran 0.5u 420u 0 1u
let time_s = time
let cell_v = v(cell)
let flag_v = v(pre)
wrdata block_pre.dat time_s cell_v flag_v

alter VCELL dc = {rch_cell}
alter @VCRAMP[pwl] = [ 0 0 10u 0 410u -{rch_span} 420u -{rch_span} 820u 0 ]
tran 1u 820u 0 2u
let time_s = time
let cell_v = v(cell)
let flag_v = v(rch)
wrdata block_rch.dat time_s cell_v flag_v

* termination flag over a fall of the sense voltage and back, at each end of the VCTL range
alter VCELL dc = {pre_cell}
alter @VCRAMP[pwl] = [ 0 0 1 0 ]
alter VCTL dc = {term_low_vctl}
alter VSNS dc = {term_low_start}
alter @VSRAMP[pwl] = [ 0 0 10u 0 410u -{term_low_span} 420u -{term_low_span} 820u 0 ]
tran 1u 820u 0 2u
let time_s = time
let sense_v = v(isns)
let flag_v = v(term)
wrdata block_term_low.dat time_s sense_v flag_v

alter VCTL dc = {term_high_vctl}
alter VSNS dc = {term_high_start}
alter @VSRAMP[pwl] = [ 0 0 10u 0 410u -{term_high_span} 420u -{term_high_span} 820u 0 ]
tran 1u 820u 0 2u
let time_s = time
let sense_v = v(isns)
let flag_v = v(term)
wrdata block_term_high.dat time_s sense_v flag_v
.endc
.end
