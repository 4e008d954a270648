.subckt chg_top VIN BAT GND VDD18 RANGE VCTL VREF VG1 HOLD18 CLK18 RESETN18 PRE18 TERM18 RCH18 DPM18

XWELL VIN BAT vhi rev GND chg_well
XLINK VIN vhi VG1 vleak rev hold en enb chg chgb ga gb GND chg_link
XBIAS VIN en ibeq ibcc ibcv ibmon vleak GND chg_bias
XRANGE VIN VDD18 RANGE en chg vleak vddok ga gb vhi GND chg_range
XCORE VIN BAT vhi ga gb isns ibeq GND chg_core
XISET VIN vhi isns vset vcvl ga ibcc chg chgb GND chg_iset
XCV VIN BAT VREF vcvl vpret vrcht ibcv en GND chg_cv
XMON VIN VCTL vset isns vpret vrcht VREF ibmon en pre term rch GND chg_mon
XIFC VIN VDD18 VG1 en vddok pre term rch GND hold CLK18 RESETN18 PRE18 TERM18 RCH18 DPM18 HOLD18 GND chg_ifc $ DPMACT on GND, no input regulation

* wires between the blocks, estimated at 0.1 pF on the long gate nets and 50 fF on the sense line;
* the wiring inside the drawn core comes from its extraction
XCGA ga GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1 mult=1
XCGB gb GND sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1 mult=1
XCSNS isns GND sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 mult=1
.ends chg_top
