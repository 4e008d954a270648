model block runs, link off over the input voltage
.include "{header}"
.include "{netlist}"

* input held at each level of the table for {hold_us} us, the well rail at the higher of input and cell
VOFFIN offin 0 PWL({input_steps})
VOFFHI offhi 0 PWL({rail_steps})
VOFFCELL offcell 0 {cell}
VOFFD18 offd18 0 {vdd18}

* every block in its off state, gates pulled up to the well rail, bias outputs and EN at GND;
* the detector's leak gate sits on the input, where the stopped bias holds it
XCORE offin offcell offhi offhi offhi 0 0 0 chg_core
XWELL offin offcell offwell offrev 0 chg_well
CWELL offwell 0 20p
XLINK offin offhi 0 offin 0 0 offen offenb offchg offchgb offhi offhi 0 chg_link
XBIAS offin 0 0 0 0 0 offleak 0 chg_bias
XRANGE offin offd18 0 0 0 offin offvddok offhi offhi offhi 0 chg_range
XISET offin offhi 0 0 0 offhi 0 0 offin 0 chg_iset
XCV offin offcell 0 offcvl offpret offrcht 0 0 0 chg_cv
XMON offin 0 offset 0 offpret offrcht 0 0 0 offpre offterm offrch 0 chg_mon

.save v(offin) i(VOFFIN) i(VOFFHI) i(VOFFCELL)
.control
set num_threads=1
tran 20n {stop} 0 200n
let time_s = time
let vin_v = v(offin)
let input_a = -i(VOFFIN)
let rail_a = -i(VOFFHI)
let cell_a = -i(VOFFCELL)
set wr_singlescale
set wr_vecnames
wrdata {table} time_s vin_v input_a rail_a cell_a
.endc
.end
