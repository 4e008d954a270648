model block runs, transients
.include "{header}"
.include "{netlist}"

* detector with its bias, pulses through 1 kohm from 5 us to 10 us, gate loads of the pass array
VIN vin 0 {vdd}
VALINK vin vin_link 0
VABIAS vin vin_bias 0
VG1 g1src 0 PULSE(0 {vdd} 5u 2n 2n 34.87n 73.75n 68)
RG1 g1src vg1 1k
VREV rev 0 0
XBIAS vin_bias en ibeq ibcc ibcv ibmon vleak 0 chg_bias
XLINK vin_link vin_link vg1 vleak rev 0 en enb chg chgb ga gb 0 chg_link
XLEQ ibeq ibeq 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XLCC ibcc ibcc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XLCV ibcv ibcv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XLMON ibmon ibmon 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
CGA ga 0 36p
CGB gb 0 109p

* well comparator, input ramped through the cell voltage and back
VWIN win 0 PWL(0 {vdd} 2u {vdd} 4u {well_above} 64u {well_below} 68u {well_below} 128u {well_above} 130u {vdd})
VWBAT wbat 0 {well_bat}
XWELL win wbat whi wrev 0 chg_well
CWHI whi 0 20p

* range input, logic supply ramped up with RANGE on it
VR18 r18 0 PWL(0 0 2u 0 {range_top} {vdd18})
RRANGE r18 rrange 1k
* EN starts low, so the level shifter starts from its reset state; the range's own bias feeds
* the VDD18 detector
VREN ren 0 PWL(0 0 0.5u 0 1u {vdd})
VRHI rhi 0 {vdd}
VRGA rga 0 1.0
XBIASR rhi ren rbeq rbcc rbcv rbmon rleak 0 chg_bias
XLREQ rbeq rbeq 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XLRCC rbcc rbcc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XLRCV rbcv rbcv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XLRMON rbmon rbmon 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XRANGE rhi r18 rrange ren ren rleak rvddok rga rgb rhi 0 chg_range
CRGB rgb 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n {stop} 0 100n
let time_s = time
let vg1_v = v(vg1)
let en_v = v(en)
let link_supply = i(VALINK)
let well_vin = v(win)
let well_bat = v(wbat)
let well_rev = v(wrev)
let well_hi = v(whi)
let well_supply = -i(VWIN)
let vdd18_v = v(r18)
let gb_v = v(rgb)
wrdata {table} time_s vg1_v en_v link_supply well_vin well_bat well_rev well_hi well_supply vdd18_v gb_v
.endc
.end
