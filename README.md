# jerrycan-cell-charger

A linear CC/CV charger for a single Li-ion cell, as a macro in SKY130 for an implantable or
wearable chip that is charged through a weak 13.56 MHz inductive link. A PMOS pass array with a
matched sense unit carries the charge current from the rectified input VIN to the cell. The
current is set by VCTL over a 200 kohm resistor, the cv amplifier takes over at 4.20 V, and a
link detector turns the charger on while the active rectifier's gate pulses run and off within
about 10 us after they stop. Below 2.6 V the cell receives a fifth of the set current
(precharge), which needs no logic supply. Comparators for termination (a tenth of the set
current) and recharge (4.10 V) and level shifters to the VDD18 domain are in place for the
charge-cycle logic, which is not built yet, and the logic's HOLD turns the current path off while
the link runs. Every block is a hand-written SPICE subcircuit of kit devices, and the pass and
sense array with its equaliser (chg_core) is drawn by a klayout.db script.

```
 VIN ──┬────────────────────────────────────────────────────────┐
       ├── chg_well ── VHI = higher of VIN and BAT, REV         │
       ├── chg_bias ── IBEQ IBCC IBCV IBMON VLEAK        ┌──────┴──────────────┐
 VG1 ──┴── chg_link ── EN, CHG = EN and not HOLD ─┐      │ chg_core            │
                       pull-ups on CHG            ├─ GA ─┤ pass A 500, B 1500  ├── BAT
 RANGE, VDD18 ── chg_range ── GB ─────────────────┴─ GB ─┤ sense 1, cascode,   │
    (VDDOK: low range while VDD18 is absent)             │ equaliser           │
 VCTL ── chg_mon ── VSET = VCTL or VCTL/5 (PRE)          └──────┬──────────────┘
         PRE, TERM, RCH comparators                             │
 VSET ── chg_iset (R_SET, min-select) ── GA                     │
             ^ VCVL                 ^ ISNS ─────────────────────┘
 VREF ── chg_cv (divider on BAT, taps VPRET, VRCHT) ─┘
 VDD18 ── chg_ifc ── CLK18, RESETN18, PRE18, TERM18, RCH18, DPM18 out; HOLD18 in
```

## Results

Figures from the CI run of 2026-12-25 on a clean clone of commit fa7a592, which ran `signoff run`
on both configurations: signoff/chg_core.toml ended SIGNOFF PASS, and signoff/charger.toml ended
SIGNOFF OPEN, with every failing item on the pending list (signoff/pending). chg_core is drawn
(layout/chg_core.py), and every bench of the whole charger simulates its Magic extraction, with
the parallel units merged and the drawn diffusion lengths (sa, sb) of every unit written in,
inside the schematic of the other blocks, which carry estimated wire capacitances. The stability
bench is the one exception: it splits the equaliser loop inside the core, so it runs on the core's
schematic. The model rows compare the real-number model (model/chg_model.sv, in Icarus) with the
whole charger on transistors, with the model's parameters taken from block runs at the same
corner. Figures are taken at the corners of the specification and, where a row asks for it, over
30 mismatch samples. The limits are the specification's. Stretch rows gate nothing. The datasheet
gives min, typical and max of each figure from the same run.

| row | figure | limit | worst | corners | source | status |
|---|---|---|---|---|---|---|
| charge_typical | charge.cc_error_pct | -5 to 5 % | -0.147 % (tt) | tt | extracted core, schematic rest | met |
| charge_corners | charge.vbat_cv_v | 4.165 to 4.235 V | 4.2207 V (slow) | tt, slow, fast at 4.5 V | extracted core, schematic rest | met |
| copy_1ma | copy.error_1ma_pct (3 sigma) | -5 to 5 % | 3.10 % (slow) | tt, slow, fast | extracted core, schematic rest | met |
| copy_10ma | copy.error_10ma_pct (3 sigma) | -5 to 5 % | 1.99 % (slow) | tt, slow, fast | extracted core, schematic rest | met |
| cv | cv.vbat_v (3 sigma) | 4.165 to 4.235 V | 4.1712 V (fast, 4.5 V) | tt, slow, fast at 4.5 and 5.5 V | extracted core, schematic rest | met |
| cc_headroom | headroom.droop_pct | -5 to 5 % | -0.34 % (slow) | slow | extracted core, schematic rest | met |
| drain | drain.ibat_na | at most 300 nA | 10.8 nA (fast) | fast | extracted core, schematic rest | met |
| release | link.release_us | at most 1 us | 0.094 us (slow) | all at 5 V | extracted core, schematic rest | met |
| pulloff | link.pulloff_us | 2 to 50 us | 6.2 to 13.8 us | all at 5 V | extracted core, schematic rest | met |
| overhead | overhead.iq_ua | at most 60 uA | 42.3 uA (tt, under pulses) | tt | extracted core, schematic rest | met |
| cc_loop_margin | stability.cc_pm_deg | at least 45 deg | 60.6 deg (tt) | all | schematic | met |
| cv_loop_margin | stability.cv_pm_deg | at least 45 deg | 56.3 deg (slow) | all | schematic | met |
| equaliser_margin | stability.eq_pm_deg | at least 45 deg | 84.7 deg (fast) | all | schematic | met |
| bias_startup | startup.settle_us | at most 20 us | 0.94 us (slow) | all | extracted core, schematic rest | met |
| copy_1ma_stretch | copy.error_1ma_pct (3 sigma) | -3 to 3 % | 3.10 % (slow) | tt, slow, fast | extracted core, schematic rest | missed, stretch |
| copy_10ma_stretch | copy.error_10ma_pct (3 sigma) | -3 to 3 % | 1.99 % (slow) | tt, slow, fast | extracted core, schematic rest | met, stretch |
| model_0p5ma | model.cc_error_0p5ma_pct | -3 to 3 % | -0.093 % (slow) | tt, slow, fast | model against extracted core, schematic rest | met |
| model_10ma | model.cc_error_10ma_pct | -3 to 3 % | -0.0068 % (slow) | tt, slow, fast | model against extracted core, schematic rest | met |
| ctrl_bench, ctrl_reset | the charge-cycle logic's bench and reset test | 0 failures, 0 unknowns | not built | | | pending |
| flow_routed and four slack rows | the logic's OpenROAD flow | routed, no negative slack | not built | | | pending |

The project adds rows of its own for the faults found in its design reviews and for the charge
cycle:

| row | figure | limit | worst | source | status |
|---|---|---|---|---|---|
| copy_cv_margin | VCVL above VCTL in the copy runs | at least 0.1 V | 0.34 V (slow) | extracted core, schematic rest | met |
| reverse_static | cell current into VIN with pulses, VIN 3.0 and 3.6 V, BAT 4.0 V | at most 1000 nA | 69.4 nA (fast) | extracted core, schematic rest | met |
| reverse_sweep | mean cell current while VIN falls through BAT | at most 1000 nA | 143 nA (fast) | extracted core, schematic rest | met |
| well_forward | largest junction forward bias, VIN ramped 0 to 5.5 V in 100 us and back, and input cut at 10 mA (a rise of about 1 V/us through the cell voltage exceeds 0.3 V) | at most 0.3 V | 0.191 V (tt) | extracted core, schematic rest | met |
| drain_gate | pass gates below BAT with VIN at 0 V | at most 100 mV | 0.001 mV (fast) | extracted core, schematic rest | met |
| drain_sweep | cell current over a steady VIN from 0 V to the 4.2 V cell, link off | at most 300 nA | 95.1 nA (fast) | extracted core, schematic rest | met |
| cc_set_error_0p5ma | Ibat against 500 x VCTL / R_SET at VCTL 0.2 V (3 sigma) | -5 to 5 % | 4.44 % (slow) | extracted core, schematic rest | met on 30 samples, 5.94 % over 100 |
| cc_set_error_2ma | Ibat against 2000 x VCTL / R_SET at VCTL 0.2 V (3 sigma) | -5 to 5 % | 4.59 % (slow) | extracted core, schematic rest | met on 30 samples, 5.94 % over 100 |
| full_cell_off | pass current, cell at 4.25 V, high range, mismatch | -1 to 1 uA | 0.024 uA (slow, 30 samples) | extracted core, schematic rest | met |
| full_cell_enable | mean cell current after enable, cell at 4.25 V, high range | -5 to 1 uA | -0.05 to -1.67 uA | extracted core, schematic rest | met |
| charge_cc_time | cc after the current settles | at least 20 us | 123 us (tt) | extracted core, schematic rest | met |
| charge_cv_time | cv before the pulses stop | at least 20 us | 50.5 us (slow, 4.5 V) | extracted core, schematic rest | met |
| model_cc_typical | model cc current at VCTL 0.2 V against 500 x 0.2 V / 200 kohm | -5 to 5 % | -0.31 % (tt) | model | met |
| model_full_cell | model minus transistors, cell at 4.25 V on the high range | -1 to 1 uA | 0.017 uA (fast) | model against extracted core, schematic rest | met |
| model_taper | model minus transistors, cell voltage at half the cc current | -2 to 2 mV | -0.076 mV (slow) | model against extracted core, schematic rest | met |
| model_soft_start | model against transistors, first pulse to half the current, low range | -10 to 10 % | -4.3 % (fast) | model against extracted core, schematic rest | met |
| model_drain | model against transistors, link off, VIN at 0, 2 and 3.6 V | -25 to 25 % | 11.0 % (tt) | model against extracted core, schematic rest | met |
| model_precharge | model against transistors, precharge current at 2.0 V, both ranges | -5 to 5 % | -1.33 % (fast) | model against extracted core, schematic rest | met |
| model_term | model against transistors, cell current at which TERM asserts, both ranges | -5 to 5 % | 1.28 % (slow) | model against extracted core, schematic rest | met |
| range_vdd18_loss | VDD18 and RANGE lost at 10 mA on the high range, until the low range's current | at most 5 us | 0.088 us (slow) | extracted core, schematic rest | met |
| overhead_vg1 | mean current from the VG1 driver at 10 mA under pulses | at most 3 uA | 1.75 uA (tt) | extracted core, schematic rest | met |
| precharge_current_low | precharge current against a fifth of the set current, VCTL 0.2 V, low range (3 sigma) | -20 to 20 % | -11.0 % (slow) | extracted core, schematic rest | met |
| precharge_current_high | the same at VCTL 1.0 V, high range (3 sigma) | -20 to 20 % | 4.59 % (slow) | extracted core, schematic rest | met |
| precharge_threshold | cell voltage at which PRE is released, rising (3 sigma) | 2.525 to 2.675 V | 2.633 V (slow) | extracted core, schematic rest | met |
| term_current_low | cell current at which TERM asserts against a tenth of the set current, VCTL 0.2 V, low range (3 sigma) | -25 to 25 % | -16.8 % (slow) | extracted core, schematic rest | met |
| term_current_high | the same at VCTL 1.0 V, high range (3 sigma) | -25 to 25 % | -8.7 % (slow) | extracted core, schematic rest | met |
| recharge_threshold | cell voltage at which RCH asserts, falling (3 sigma) | 4.07 to 4.13 V | 4.083 V (slow) | extracted core, schematic rest | met |
| precharge_deep | current with the cell at 0 V and 1.5 V as a share of the set current | at most 100 % | 22.8 % (fast) | extracted core, schematic rest | met |
| hold_off | HOLD18 rising until the cell current stays below 1 uA, 10 mA | at most 20 us | 0.367 us (slow) | extracted core, schematic rest | met |
| hold_return | current 80 us after HOLD18 falls against its value before | -2 to 2 % | -0.087 % (slow) | extracted core, schematic rest | met |
| device_stress | largest gate voltage of a g5v0d10v5 device, link sequence and input cut, gear | at most 5.5 V | 5.602 V (fast) | extracted core, schematic rest | missed, pending |
| device_stress_18 | largest gate voltage of a 1.8 V device in the same run | at most 1.98 V | 2.013 V (fast) | extracted core, schematic rest | missed, pending |

The set-current rows pass on the sign-off's 30 samples only. Over 100 samples the slow corner
reads 5.94 % (Design notes, section Continuous unit rows of chg_core), so the set-current error at
VCTL 0.2 V is not held within 5 % at 3 sigma. Its spread is set by the sense unit's mismatch at
1 uA.

The stress rows are missed by nodes that edges carry a few tens of millivolts past the rails while
VIN sits at exactly 5.5 V and VDD18 at exactly 1.98 V: the VDD18 detector's node in chg_range
rises above VIN as EN rises (5.60 V), and the level shifters of chg_ifc reach 2.013 V at pull-off.
Both rows stay on the pending list with their figures.

The drawn core has its own configuration, signoff/chg_core.toml:

| item | figure | limit | result | source |
|---|---|---|---|---|
| drc | KLayout and Magic rule decks | no error | none | layout |
| lvs | layout against spice/chg_core.spice | match | 30 devices and 8 ports match | layout |
| core_copy_10ma | core alone at 10 mA, gates driven through a resistance (3 sigma) | -5 to 5 % | 1.90 % (slow) | extracted, with sa and sb |
| chg_core.area_um2 | core area | at most 100,000 um2 | 95,717 um2 | layout |
| faults | sense gate drawn 6.5 um long; sense unit 3.15 um wide in the schematic | caught | both caught by lvs | layout |

The charger configuration carries the planted fault rset_length (tests/faults/rset_length.patch),
which draws R_SET 677 um long in place of 615 um. The model takes R_SET from its block run, so
its current at the nominal setting falls, and the fault run failed row model_cc_typical with
-9.45 % at tt. The fault check took 434 s in that CI run, and the two faults of chg_core 57 s.

## Use

    make charge     # the charge bench at the typical corner, prints its figures
    make test       # the project's own tests, the chg_core layout, then signoff run on every configuration in signoff/

The project needs `signoff`, the sign-off command of this design flow, with ngspice, Icarus
Verilog, KLayout's Python module ($PYTHON_EXE), Magic, Netgen and the SKY130 kit under PDK_ROOT. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the pending list. The make targets install the Python packages they import
(pytest, numpy, and matplotlib for the plots) when they are missing, and CI (.ci/run) calls
`make test`.

Other targets: `make layout` draws build/gds/chg_core.gds, extracts it and writes the merged
netlist and the layout plot, `make sim-BENCH CORNER=slow` runs one bench at one corner,
`make plots` redraws the datasheet plots (it runs the typical-corner benches, the taper bench of
signoff/curves/curves.toml, the copy bench over mismatch and the model's charge run first),
`make characteristics SPEC=... RUN="..."` writes the datasheet's tables in doc/tables from the
run folders of a `signoff run`, `make model-params` copies the model's typical-corner parameters
into tests/cases for the model's own benches, `make crossings` runs each block's shortest bench
at the crossings outside the three corners (results in the design notes), and `make divider-run`
repeats the cv bench on a copy whose divider ratio is raised by about 2%.

The real-number model, model/chg_model.sv, runs in Icarus Verilog with -g2012, which .ci/run
installs from the system's packages when iverilog or vvp is missing.

## Run time

Time of one ngspice run of each bench on the tree before the cv search (commit c8cd1c8), from
the writing of its deck to the last write of its log in a `signoff sim BENCH --samples 0` run
at tt (fast for drain, drain_sweep and stress, slow for headroom, 4.5 V input for cv and
charge). One or two of these runs went at once, beside four to six one-thread simulations of
other work on the 8 cores (load average 3 to 6), so a bench alone takes less. The model bench
is a command and gives the whole `signoff sim` time. The runs column counts the sign-off's runs
of each bench, corners times samples times `at` points over its rows.

| bench | analysis | runs | one run | core-minutes |
|---|---|---|---|---|
| copy | operating points, both ranges at exact currents | 93 | 20 s | 31 |
| cc_set | two operating points | 90 | 4 s | 6 |
| cv | operating points, before: dc sweep of the battery source, coarse then fine (46 points) | 180 | 57 s | 171 |
| cv | now: halving search of the battery source (12 points), KLU | 180 | 10 to 18 s | 30 to 54 |
| mon | operating points, then slow ramps of the cell and of the cv current (4.5 ms in all) | 90 | 36 s | 55 |
| full | operating point | 90 | 3 s | 4 |
| headroom | operating points at exact current and headroom | 1 | 8 s | 0.1 |
| drain | transient, input pulled to 0 V, 250 us | 1 | 32 s | 0.5 |
| drain_sweep | transient, input staircase up to the cell and back | 1 | 22 s | 0.4 |
| overhead | transient under pulses, 100 us | 1 | 288 s | 5 |
| stability | 28 AC analyses, 14 loop cases | 3 | 77 s | 4 |
| full_enable | transient, enable with a full cell, 80 us | 3 | 244 s | 12 |
| link | transient, pulses on, off and on, 250 us | 3 | 224 s | 11 |
| startup | transient, 100 us ramp, re-enable after 115 us off | 3 | 515 s | 26 |
| charge | transient, link on, cc, cv, link off, 305 us | 4 | 804 s | 54 |
| reverse | transient, pulses with the input below the cell, 255 us | 3 | 640 s | 32 |
| well | two input ramps, then an input cut at 10 mA with pulses | 3 | 636 s | 32 |
| model | block runs, soft-start and link-off transients, the model in Icarus, charger comparisons | 3, and 1 for the fault | 197 s | 13 |
| range | transient, VDD18 lost at 10 mA and ramped back, 115 us | 3 | 272 s | 14 |
| hold | transient, HOLD18 through a charge at 10 mA, 180 us (now 240 us) | 3 | 512 s | 26 |
| stress | transient with every node saved, gear, 262 us | 1 | 817 s | 14 |

The sign-off makes about 580 runs. Before the cv search they came to about 510 core-minutes, so
eight at once need at least an hour, and the cv bench alone took a third. The cv bench now
brackets its crossing with operating points (Design notes, section Benches and simulator), and the
charge, link, full_enable, overhead, well, reverse, startup, range and hold benches use the KLU
solver. Single runs at tt with KLU took 7 to 31% less time than the table (charge 745 s, link 201
s, full_enable 188 s, overhead 211 s, well 510 s, reverse 499 s, startup 404 s, range 187 s, hold
379 s), with figures far inside their rows (Design notes, section Slow transients of the whole
charger), and the first 12 us of the charge run, run back to back, a quarter less. With both, the
total is about 345 core-minutes, or at least 43 minutes on 8 cores, still above the 30 minutes
that CI aims at. The largest parts are now the mon bench (90 mismatch runs), the charge runs, the
cv bench and the copy bench. Every transient of the whole charger under pulses takes 2 to 2.5
times as long as before chg_mon and chg_ifc, because of the added devices and of the extra time
steps that chg_ifc's clock path takes at each edge of VG1. The hold bench now runs to 240 us, so
that the hold comes after the first soft start has settled. The CI run of commit 567bc05 took
54 minutes in all, 2857 s of it in the charger's spec check, with nothing else running on the
8 cores, which is over the 30 minutes that CI aims at.

The CI run of commit fa7a592 ran on a slower 8-core machine (a charge deck took about 16
minutes there with five runs at once) with nothing else running, and took 106 minutes in all, 5726 s of it in the
charger's spec check, still over the 30 minutes that CI aims at but inside CI's 120. By then the
transients under pulses (charge, link, full_enable, well, reverse, startup, range and hold) take
their pulses from benches/pulses.sp, a source without breakpoints, at about 14 accepted points a
period against about 41 (Design notes, section CI past its time on a slower machine); copy and
cc_set use KLU; copy and mon no longer run an operating point only to read a supply; the stress
and hold rows come first among the own rows; and make signoff runs both configurations at once.
The core-minutes of each bench in that run, from the first to the last file of each run folder
with eight runs at once, were: mon 178, cv 130, charge 73, copy 66, reverse 54, hold 43, well 36,
stress 33 (one run of 34 minutes), startup 32, model 20, range 18, link 14, full_enable 12,
cc_set 11, overhead 9, stability 8, full 8, and under 2 for the rest, about 750 in all. The
operating-point benches (mon, cv, copy, cc_set, full) make half of it, because every operating
point of the whole charger takes gmin stepping (design review, RT-1), which is not mended yet.

Outside the sign-off, the model's own benches run in `make unit`: tests/model/tb_chg_model.sv
(77 checks) and the 8 mAh charge of tests/model/tb_charge.sv, which took 2 to 5 s of wall time
for about an hour of cell time on this machine. The taper bench of `make plots`, two dc sweeps of
the whole charger, took about 3.5 minutes at the typical corner.

## Documents

- doc/datasheet.rst: pins, operating conditions, characteristics, the real-number model and curves
- doc/tables: the datasheet's tables, generated by doc/characteristics.py from a sign-off run
- doc/design_review.rst: findings of the plan's reviews, their fixes and runs
- doc/design_notes.rst: failures met during design, with cause and fix
