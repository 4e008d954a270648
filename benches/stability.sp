loop gain of the current, cv and drain-equalising loops
.include spice/chg_core.spice
.include benches/logic_reset.sp

* blocks wired as in chg_top with an injection probe in each loop, which splits the pass gate
* (load_cc), the cascode gate (load_eq) and the cv output (load_cv) from their drivers
XWELL vin bat vhi rev 0 chg_well
XLINK vin vhi vg1 vleak rev hold en enb chg chgb load_cc gb 0 chg_link
XBIAS vin en ibeq ibcc ibcv ibmon vleak 0 chg_bias
XRANGE vin vdd18 range en chg vleak vddok load_cc gb vhi 0 chg_range
XARRAY vin bat vhi load_cc gb isns load_eq sense 0 chg_core_array
XEQ vin bat sense drive_eq ibeq 0 chg_core_eq
XISET vin vhi isns vset load_cv drive_cc ibcc chg chgb 0 chg_iset
XCV vin bat vref drive_cv vpret vrcht ibcv en 0 chg_cv
XMON vin vctl vset isns vpret vrcht vref ibmon en pre term rch 0 chg_mon
XIFC vin vdd18 vg1 en vddok pre term rch 0 hold clk18 resetn18 pre18 term18 rch18 dpm18 hold18 0 chg_ifc
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset
XCGA load_cc 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1 mult=1
XCGB gb 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1 mult=1
XCSNS isns 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 mult=1
* the detector has no DC on-state, so vb is held at 0 V as running pulses would keep it
VHOLD xlink.vb 0 0

* probes: series voltage from the driving side to the loaded side, current into the driving side
VPcc load_cc drive_cc 0 ac 0
IPcc 0 drive_cc 0 ac 0
VPcv load_cv drive_cv 0 ac 0
IPcv 0 drive_cv 0 ac 0
VPeq load_eq drive_eq 0 ac 0
IPeq 0 drive_eq 0 ac 0

VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 0
RRANGE rangesrc range 1k
VCTL ctlsrc 0 0.2
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.5
RREF refsrc vref 10k
RG1 vg1 0 1k

* battery as a source through its series resistance
VBATT cellnode 0 {vdd-0.8}
RCELL bat cellnode 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* cases: range, vctl, cv current (0 for a cc case), battery series resistance, loops
* cc and eq at 0.5, 1 and 10 mA from the source, cv at 1 and 0.1 mA on both ranges and at 8 mA on
* the high range, each into 0.2 and 5 ohm; the table
* lives in the constants plot because every analysis starts a plot of its own
setplot const
compose crange values 0 1 0 0 0 1 1 1 1 0 0 1 1
compose cvctl values 0.2 1.0 0.4 0.8 0.8 1.0 1.0 1.0 1.0 0.8 0.8 1.0 1.0
compose ccv_current values 0 0 0 1m 1m 1m 1m 0.1m 0.1m 0.1m 0.1m 8m 8m
compose cres values 1 1 1 0.2 5 0.2 5 0.2 5 0.2 5 0.2 5
compose use_cc values 1 1 0 0 0 0 0 0 0 0 0 0 0
compose use_eq values 0 1 1 0 0 0 0 0 0 0 0 0 0
compose use_cv values 0 0 0 1 1 1 1 1 1 1 1 1 1

op
let found = v(vdd18)
set logic = $&found
let found = v(vin)
set nominal = $&found
set highinput = $nominal
if found < 4.5
  set highinput = 4.5
end

foreach case 0 1 2 3 4 5 6 7 8 9 10 11 12
  let level = crange[$case]*$logic
  alter VRANGE dc = $&level
  let control = cvctl[$case]
  alter VCTL dc = $&control
  if ccv_current[$case] > 0
    * the cv point is found with the cell 0.2 V lower behind a resistor that passes the case's
    * current there, then the cell is moved behind its own resistance to the same point
    alter VVIN dc = $highinput
    alter VREF dc = 1.2
    let found = ccv_current[$case]
    set current = $&found
    let found = 0.2/$current
    alter VBATT dc = 4.0
    alter RCELL resistance = $&found
    op
    let series = cres[$case]
    let source = v(bat) - $current*series
    alter VBATT dc = $&source
    alter RCELL resistance = $&series
  else
    * the reference stays at 1.2 V where the cell sits below 3.4 V, as in the copy bench
    alter VVIN dc = $nominal
    let source = $nominal - 0.8
    if source < 3.4
      alter VREF dc = 1.2
    else
      alter VREF dc = 1.5
    end
    alter VBATT dc = $&source
    alter RCELL resistance = 1
  end
  op
  let pre = v(vin) - v(xmon.preb)
  echo "pre_v = $&pre"
  if pre > 0.5*v(vin)
    echo "error: PRE is asserted in case $case, so the run is in precharge"
    quit 1
  end

  foreach loop cc eq cv
    let flags = use_$loop
    if flags[$case] > 0
      alter VP$loop acmag = 1
      ac dec 10 0.1 100meg
      let tvre = real(-v(drive_$loop)/v(load_$loop))
      let tvim = imag(-v(drive_$loop)/v(load_$loop))
      wrdata loop_{$loop}_{$case}_voltage.dat tvre tvim
      alter VP$loop acmag = 0
      alter IP$loop acmag = 1
      ac dec 10 0.1 100meg
      let forward = -i(VP$loop)
      let tire = real((1 - forward)/forward)
      let tiim = imag((1 - forward)/forward)
      wrdata loop_{$loop}_{$case}_current.dat tire tiim
      alter IP$loop acmag = 0
    end
  end
end
.endc
.end
