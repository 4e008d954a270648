cell current with the link off over a staircase of steady input levels from 0 V to the cell and back
.include spice/chg_top.spice
.include benches/logic_reset.sp

* input held at each level for 20 us, 0.2 V a step, through the rectifier's storage
VVIN insrc 0 PWL(
+ 0 0 20u 0 21u 0.2 40u 0.2 41u 0.4 60u 0.4 61u 0.6 80u 0.6 81u 0.8 100u 0.8 101u 1 120u 1
+ 121u 1.2 140u 1.2 141u 1.4 160u 1.4 161u 1.6 180u 1.6 181u 1.8 200u 1.8 201u 2 220u 2 221u 2.2
+ 240u 2.2 241u 2.4 260u 2.4 261u 2.6 280u 2.6 281u 2.8 300u 2.8 301u 3 320u 3 321u 3.2 340u 3.2
+ 341u 3.4 360u 3.4 361u 3.6 380u 3.6 381u 3.8 400u 3.8 401u 4 420u 4 421u 4.2 440u 4.2 441u 4
+ 460u 4 461u 3.8 480u 3.8 481u 3.6 500u 3.6 501u 3.4 520u 3.4 521u 3.2 540u 3.2 541u 3 560u 3
+ 561u 2.8 580u 2.8 581u 2.6 600u 2.6 601u 2.4 620u 2.4 621u 2.2 640u 2.2 641u 2 660u 2 661u 1.8
+ 680u 1.8 681u 1.6 700u 1.6 701u 1.4 720u 1.4 721u 1.2 740u 1.2 741u 1 760u 1 761u 0.8 780u 0.8
+ 781u 0.6 800u 0.6 801u 0.4 820u 0.4 821u 0.2 840u 0.2 841u 0)
RVIN insrc vin 10
CSTORE vin 0 10n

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

.save v(vin) v(bat) i(VBATT)
.control
set num_threads=1
tran 20n 860u 0 100n
let vin = v(vin)
let vbat = v(bat)
let ibat = -i(VBATT)
let step = 0*vin + 20u
set wr_singlescale
set wr_vecnames
wrdata drain_sweep.dat vin vbat ibat step
.endc
.end
