model block runs, operating points
.include "{header}"
.include "{netlist}"

* supplies, with an ammeter on each block
VIN vin 0 {vdd}
VABIAS vin vin_bias 0
VAISET vin vin_iset 0
VAISETH vin vhi_iset 0
VACV vin vin_cv 0
VACORE vin vin_core 0
VACOREH vin vhi_core 0
VAFIX vin vin_fix 0
VEN en 0 {vdd}
VENB enb 0 0

* bias, loaded by the current-set and cv amplifiers and the low-range core
XBIAS vin_bias en ibeq ibcc ibcv ibmon vleak 0 chg_bias
XLMON ibmon ibmon 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5

* current-set amplifier closed through a device of the sense unit's size
VCTL vctl 0 {nominal_vctl}
VCVL vcvl 0 {vdd}
XISET vin_iset vhi_iset isns vctl vcvl ga ibcc en enb 0 chg_iset
XFIX isns ga vin_fix vin_fix sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=1 mult=1 ad=1.75 as=1.75 pd=8 ps=8

* cv amplifier on a battery source
VCVBAT cvbat 0 {cc_bat}
VCVREF cvref 0 {vref_cc}
XCV vin_cv cvbat cvref cvout cvpret cvrcht ibcv en 0 chg_cv

* cores with driven gates and sense node, GB at VHI for the low range and on GA for the high one
VGAL gal 0 {gate_start}
VGAH gah 0 {gate_start}
VSNSL snsl 0 {nominal_vctl}
VSNSH snsh 0 {nominal_vctl}
VBATL batl 0 {cc_bat}
VBATH bath 0 {cc_bat}
VGBL gbl 0 {vdd}
XCOREL vin_core batl vhi_core gal gbl snsl ibeq 0 chg_core
VACOREHV vin vin_coreh 0
VACOREHH vin vhi_coreh 0
XBIASH vin en ibeqh ibcch ibcvh ibmonh vleakh 0 chg_bias
XCOREH vin_coreh bath vhi_coreh gah gah snsh ibeqh 0 chg_core
XLCC ibcch ibcch 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XLCV ibcvh ibcvh 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XLMONH ibmonh ibmonh 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* r_set, and the control voltage of each point from it
op
let found = v(isns)/@r.xiset.xrset.rbody[i]
set rset = $&found
echo "rset_nominal_ohm = $rset"
let found = {low_current}*$rset/{low_ratio}
set vctl_low = $&found
let found = {high_current}*$rset/{high_ratio}
set vctl_high = $&found

* cv output in cc at the comparison point, held on the current-set input
let found = v(cvout)
set cv_high = $&found
echo "cv_high_v = $cv_high"
alter VCVL dc = $cv_high
let found = i(VACV)
echo "cv_supply_a = $&found"

* current-set amplifier at each point
alter VCTL dc = $vctl_low
op
let found = v(isns)/@r.xiset.xrset.rbody[i]
echo "rset_low_ohm = $&found"
echo "iset_vctl_low_v = $vctl_low"
let found = v(isns) - v(vctl)
echo "iset_offset_low_v = $&found"
let found = v(isns)
set sense_low = $&found
alter VCTL dc = $vctl_high
op
let found = v(isns)/@r.xiset.xrset.rbody[i]
echo "rset_high_ohm = $&found"
echo "iset_vctl_high_v = $vctl_high"
let found = v(isns) - v(vctl)
echo "iset_offset_high_v = $&found"
set offset_high = $&found
let found = v(isns)
set sense_high = $&found
let found = i(VABIAS) + i(VAISET) + i(VAISETH)
echo "iset_bias_supply_a = $&found"

* cv input alone, the control input at the rail
alter VCTL dc = {vdd}
alter VCVL dc = {cv_level}
op
let found = v(isns) - v(vcvl)
echo "iset_cv_offset_v = $&found"
set cv_offset = $&found

* handover of the min-select where both inputs ask for the high point's sense voltage; the cv
* input's offset is taken again at that level first, because it moves with the level
let found = $vctl_high + $offset_high - $cv_offset
alter VCVL dc = $&found
op
let found = v(isns) - v(vcvl)
set cv_offset_meet = $&found
let found = $vctl_high + $offset_high - $cv_offset_meet
alter VCVL dc = $&found
alter VCTL dc = $vctl_high
op
let found = $vctl_high + $offset_high - v(isns)
echo "iset_handover_v = $&found"

* each core's gate is bisected until its sense current is the one R_SET takes at its sense voltage;
* operating points are used because a dc sweep of the cores falls back to gmin stepping at each step
alter VSNSL dc = $sense_low
alter VSNSH dc = $sense_high
let found = $sense_low/$rset
set target_low = $&found
let found = $sense_high/$rset
set target_high = $&found
set lowest_low = {gate_low}
set highest_low = {gate_high}
set lowest_high = {gate_low}
set highest_high = {gate_high}
repeat 32
  let found = ($lowest_low + $highest_low)/2
  set gate_low = $&found
  let found = ($lowest_high + $highest_high)/2
  set gate_high = $&found
  alter VGAL dc = $gate_low
  alter VGAH dc = $gate_high
  op
  if i(VSNSL) > $target_low
    set lowest_low = $gate_low
  else
    set highest_low = $gate_low
  end
  if i(VSNSH) > $target_high
    set lowest_high = $gate_high
  else
    set highest_high = $gate_high
  end
end
echo "core_gate_low_v = $gate_low"
echo "core_gate_high_v = $gate_high"
let found = i(VSNSL)
echo "core_sense_low_a = $&found"
let found = i(VBATL)
echo "core_pass_low_a = $&found"
let found = i(VSNSH)
echo "core_sense_high_a = $&found"
let found = i(VBATH)
echo "core_pass_high_a = $&found"
let found = i(VACOREHV) + i(VACOREHH) - i(VBATH) - i(VSNSH)
echo "core_quiescent_high_a = $&found"

* on-resistance with the gates at 0 V
alter VGAL dc = 0
alter VGAH dc = 0
alter VBATL dc = {ron_bat}
alter VBATH dc = {ron_bat}
op
let found = ({vdd} - {ron_bat})/i(VBATL)
echo "ron_low_ohm = $&found"
let found = ({vdd} - {ron_bat})/i(VBATH)
echo "ron_high_ohm = $&found"

* cv divider current, then the battery voltage at three levels of the cv output, by bisection
alter VCVREF dc = {cv_vref}
alter VCVBAT dc = 4.2
op
let found = -i(VCVBAT)
echo "cv_divider_a = $&found"
* the bisection counts microvolts above 4.0 V, because a control variable keeps six digits
foreach level {cv_levels}
  set lowest = 0
  set highest = 400000
  repeat 24
    let found = ($lowest + $highest)/2
    set middle = $&found
    let battery = 4.0 + 1e-6*$middle
    alter VCVBAT dc = battery
    op
    if v(cvout) > 0.001*$level
      set lowest = $middle
    else
      set highest = $middle
    end
  end
  echo "cv_bat_uv_at_$level = $middle"
end
.endc
.end
