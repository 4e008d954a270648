terminal voltages of every device through the link sequence with a late VG1 fall and an input cut while charging
.include spice/chg_top.spice
.include benches/logic_reset.sp

* rectifier output behind 10 ohm with its 10 nF storage, cut within 10 ns at 250 us
VVIN rect 0 PWL(0 {vdd} 250u {vdd} 250.01u 0)
RVIN rect vin 10
CSTORE vin 0 10n
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 {vdd18}
RRANGE rangesrc range 1k
VCTL ctlsrc 0 1.0
RCTL ctlsrc vctl 10k
VREF refsrc 0 1.2
RREF refsrc vref 10k

* cell 0.6 V below the input, 4.0 V at most
VBATT cellnode 0 {min(vdd - 0.6, 4.0)}
RCELL bat cellnode 1

* gate pulses swing to the rectifier output
* The first burst starts from the full off state and runs 60 us. VG1 then rests high for 60 us,
* well past pull-off, and falls at 125 us. The second burst starts at 140 us and runs into the cut.
* The burst windows open and close in the low phase, so no pulse is cut short.
VPHASE phase 0 PULSE(0 1 5u 2n 2n 34.87n 73.75n)
VBURST burst 0 PWL(0 0 4.9u 0 4.902u 1 65.01u 1 65.012u 0 140.015u 0 140.017u 1)
VREST rest 0 PWL(0 0 65.0325u 0 65.0345u 1 125.0325u 1 125.0345u 0)
BG1 gatesrc 0 V = max(v(rect), 0)*min(v(phase)*v(burst) + v(rest), 1)
RG1 gatesrc vg1 1k

XTOP vin bat 0 vdd18 range vctl vref vg1 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 chg_top
XLOGIC vdd18 hold18 clk18 resetn18 pre18 term18 rch18 dpm18 0 logic_reset

.options method=gear

* every node is saved, because the terminals of every device are measured
.control
set num_threads=1
op
* VCTL scaled by the corner's R_SET against its 200 kohm, so the current is 10 mA on the high range
let found = 1.0*@r.xtop.xiset.xrset.rbody[resistance]/200k
alter VCTL dc = $&found
tran 2n 262u 0 10n
set filetype=binary
write stress.raw
meas tran charge avg i(VBATT) from=245u to=250u
let cut_ma = 1e3*charge
echo "ibat_cut_ma = $&cut_ma"
.endc
.end
