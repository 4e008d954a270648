jerrycan-cell-charger datasheet
===============================

The charger is a linear CC/CV charger for one Li-ion cell, built in SKY130 from 5 V devices. It
draws its power from the rectified output VIN of a 13.56 MHz link and runs only while the active
rectifier's gate pulses arrive on VG1. A PMOS pass array of 2000 units, split into segments of
500 and 1500, carries the charge current. A sense unit that shares the gate and source of the
array passes its current through a drain-equalising cascode into R_SET (200 kohm), and the
current-set amplifier holds V(ISNS) at the lower of VCTL and the cv amplifier's output VCVL.
The charge current is therefore

   Ibat = ratio x VCTL / 200 kohm, with ratio 500 on the low range and 2000 on the high range,

until the cell reaches 4.20 V, where the cv amplifier lowers VCVL below VCTL and the current
tapers. Every figure below comes from ngspice simulations of the whole charger in which chg_core
is its extracted layout and every other block its schematic with estimated wire capacitances,
except the loop margins, which use the core's schematic, and the figures of the real-number
model, which say so.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Function
   * - VIN
     - supply
     - 3.6 to 5.5 V, 0 V with the link off
     - rectified input, on metal 4 of chg_core (13.95 um wide); reach it with at least 1.5 um of
       metal 4
   * - BAT
     - power
     - 3.0 to 4.2 V
     - cell, on metal 4 of chg_core (13.95 um wide); reach it with at least 1.5 um of metal 4
   * - GND
     - ground
     -
     -
   * - VDD18
     - supply
     - 1.62 to 1.98 V, may be absent
     - logic supply of RANGE, HOLD18 and the VDD18 outputs. With the link off it carries the
       leakage of chg_ifc's output stages, which the cell drain rows do not count
   * - RANGE
     - input
     - VDD18 logic
     - 0 selects the low range (0.5 to 2 mA), 1 the high range (2 to 10 mA)
   * - VCTL
     - input
     - 0.2 to 1.0 V, at most 0.8 V on the low range
     - charge current setting
   * - VREF
     - input
     - 1.2 V
     - cv reference
   * - VG1
     - input
     - pulses from 0 V to VIN at 13.56 MHz
     - gate drive of the active rectifier, the link indicator
   * - HOLD18
     - input
     - VDD18 logic
     - 1 turns the current path off while the link runs; read as 0 below 1 V and while VDD18 is
       absent. Tie low through a cell output until the charge-cycle logic drives it
   * - CLK18
     - output
     - VDD18 logic
     - VG1 squared into the VDD18 domain, the charge-cycle logic's clock
   * - RESETN18
     - output
     - VDD18 logic
     - low while EN or VDDOK is low, the logic's reset
   * - PRE18, TERM18, RCH18
     - output
     - VDD18 logic
     - precharge, termination and recharge comparators in the VDD18 domain
   * - DPM18
     - output
     - VDD18 logic
     - input regulation active; held low, because input regulation is not built yet

Operation
---------

While pulses arrive, each edge of VG1 reaches the detector through 20 fF and discharges its
timing node, EN rises within about 0.1 us of the first edge, and the bias, amplifiers and
divider start. EN is gated by REV, which the well comparator asserts while VIN is less than about
50 mV above BAT, so the cell never feeds the input through the pass array. The current loop
starts from a pass gate at VHI and slews it down through its 25 pF Miller capacitor, so at
VCTL 0.5 V on the high range the current comes on about 65 us after the first pulse and settles
about 30 us later (charge bench, typical corner, cell 20 mV below the cv point). This is the charger's soft start, given
in the characteristics as the time from the first pulse to the current within 2% of its cc
value. The cv amplifier starts with VCVL at 0 V, so a full cell gets no current while it
settles.

When the pulses stop at either level, the timing node recharges through a leak of about 150 nA,
and after about 10 us EN falls, the gate pull-ups take GA and GB to VHI and the bias stops. With
VIN at 0 V the cell only reaches devices in the VHI well, which is held at the higher of VIN and
BAT.

On the high range the range switch joins GB to GA. On the low range, and whenever VDD18 is
absent, GB is held at VHI. A VDD18 detector in chg_range, which runs from VIN on the bias while
EN is high and draws nothing from the cell, asserts VDDOK while VDD18 lies above about 1.3 V
(1.29 to 1.31 V on the slow VDD18 ramp of the range bench at the three corners). When VDD18 is
lost while the charger runs on the high range, the detector returns the range to low, and the
current falls to a quarter within 0.1 us of VDD18 falling through half its value (range bench,
row range_vdd18_loss). VDDOK gates the level
shifters of the charge cycle.

Precharge, termination and recharge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

chg_mon compares taps of the cv divider with VREF and the sense voltage with a tap of a VCTL
divider. While the cell lies below 2.6 V (rising, about 2.5 V falling) PRE is asserted and the
precharge switch hands the current-set amplifier VCTL/5 in place of VCTL, so the cell receives a
fifth of the set current. Precharge needs neither VDD18 nor logic. Both thresholds scale with
VREF. Below about 1.5 V the sense path loses its accuracy, but the current stays near a fifth of
the setting and the well holds VHI at VIN. TERM is asserted while V(ISNS) lies below VCTL/10, that
is while the cell current is below a tenth of its setting, so the threshold follows VCTL and
R_SET. RCH is asserted while the cell lies below 4.10 V, with about 20 mV of hysteresis. The
comparators and both dividers run while EN is high, and their outputs are low while EN is low.
After EN rises the outputs stay low for about 0.6 us while the comparators settle (0.57 us at
the fast corner, stress bench).
The characteristics give each threshold with its min, typical and max over the corners and 30
mismatch samples.

chg_ifc takes EN, VDDOK, VG1, PRE, TERM, RCH and the input regulation flag into the VDD18 domain
through 5 V inverters on VDD18, so no 1.8 V gate sees VIN, and VG1 reaches its squarer through
50 kohm. HOLD18 comes back through a level-up that switches near 1.2 V (1.19 to 1.29 V over
the corners, block sweep) and reads as 0 while VDDOK is low. HOLD pulls CHG low, where CHG = EN
and not HOLD drives the gate pull-ups, the current-set amplifier's clamp and the range path,
while the bias, the cv divider and the comparators stay on EN. The current falls below 1 uA
within about 0.3 us of HOLD18 rising, and when HOLD18 falls it returns through the soft start
(hold bench, rows hold_off and hold_return).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - VIN while charging
     - 3.6
     - 5.0
     - 5.5
     - V
   * - V(BAT)
     - 3.0
     -
     - 4.2
     - V
   * - VDD18
     - 1.62
     - 1.8
     - 1.98
     - V
   * - VCTL, high range
     - 0.2
     -
     - 1.0
     - V
   * - VCTL, low range
     - 0.2
     -
     - 0.8
     - V
   * - VREF
     -
     - 1.2
     -
     - V
   * - Temperature
     - 0
     - 27
     - 85
     - C

The charger is signed off at three corners: tt (typical devices, 5.0 V, 27 C, VDD18 1.8 V), slow
(ss devices, high resistors and capacitors, 3.6 V, 0 C, VDD18 1.62 V) and fast (ff devices, low
resistors and capacitors, 5.5 V, 85 C, VDD18 1.98 V). Rows that name an input voltage run at it
in place of the corner's.

Characteristics
---------------

The table is generated from the run folders of one ``signoff run`` of the charger configuration,
named in its first line. Min and max cover every run of the row's bench at the row's corners, the
30 mismatch samples included where the row has them, and Typ is the nominal run at tt. The
sign-off judges rows with samples on the mean plus or minus 3 sigma, which the README gives, so
an extreme sample can lie beyond the limit where the row is met. Limits are the specification's
or the project's own rows (README). Figures marked as the extracted core come from the whole
charger with chg_core as its merged Magic extraction and every other block as its schematic with
estimated wire capacitances. Rows marked reported gate nothing.

.. include:: tables/characteristics.rst

R_SET is a res_high_po of 615 squares, and its absolute value follows the kit's sheet resistance
over the corners (R_SET row). The charge current moves with it by the same share, so the charge
current against 200 kohm is judged at the typical corner only and the set-current rows against
R_SET as simulated. A trim of VCTL by the chip can remove the spread.

Cell current over a steady input
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the link off and VIN held at steady levels from 0 V up to a 4.2 V cell and back, the cell
supplies at each level the current below, read at the end of a 20 us hold (drain_sweep bench,
fast corner, 85 C, extracted core and schematic rest).

.. include:: tables/drain_steps.rst

Real-number model
-----------------

model/chg_model.sv is a real-number SystemVerilog model of the macro for chip simulations. Its
ports are the pins of the macro.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - vin, bat, gnd, vdd18, vctl, vref
     - real input
     - pin voltages, each taken against gnd
   * - range, vg1
     - logic input
     - RANGE and the rectifier gate pulses, one pulse per rising edge
   * - ibat
     - real output
     - current out of BAT into the cell, positive while charging
   * - iin
     - real output
     - current into VIN

The model reads its parameters at time 0 from the file named by the plusarg ``+chg_params``, and
stops with an error when the file is missing, a line cannot be read, or a key is unknown,
repeated or missing. While EN is high the cc current is

   Icc = ratio x max(0, smin(VCTL + Voffset, VCVL + Vcv_offset)) / R_SET x (1 + copy error)

   VCVL = cv_level + cv_gain x (cv_point x VREF / cv_vref - V(BAT)), held between 0 V and VIN

where Voffset is interpolated between the two offset points of the VCTL input, Vcv_offset
(iset_cv_offset_v) is the offset of the VCVL input, which sits about 0.17 V below by design,
and smin is a smooth minimum that lies iset_handover_v below both inputs where they meet, as
the min-select does. The current is clamped at zero after the offsets, so a full cell receives
only the negative divider current. At low headroom the current is limited to (VIN - V(BAT)) /
Ron. VIN supplies Icc, the sense current and the quiescent current. The detector raises EN
release_s after the first rising edge of VG1 and lowers it pulloff_s after the last. After each
rise of EN the current follows a soft start, a delay and an S-shaped rise whose length
stretches with 1/min(VCTL, soft_knee_v) above a fixed part, because the first stage of chg_iset
slews the gate with a current set by VCTL. EN is held low while REV is asserted, which happens
when VIN - V(BAT) falls below rev_on_v, and REV clears above rev_off_v. The range follows RANGE
while VDD18 is above vdd18_on_v and returns to low while it is not, as the VDD18 detector does,
and falls to the low range whenever EN is low. While EN is low the cell current and the input
current are interpolated in tables over VIN taken from block runs. An unknown RANGE while the
charger runs, an unknown VG1 while the link runs, or a NaN input makes both outputs NaN.

The link-off tables stop at 4.1 V and resume at 5.5 V, because near 4.5 V the circuit passes a
current of several microamperes from VIN into the cell that does not settle (listed as open).

Model parameters
^^^^^^^^^^^^^^^^

The model bench (benches/model.py, bench ``model`` of signoff/charger.toml) makes the
parameters at each corner from ngspice runs of the blocks through the same models and netlists
as the sign-off, chg_core as its merged extraction.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - rset_ohm, iset_vctl_low_v, iset_offset_low_v, iset_vctl_high_v, iset_offset_high_v
     - chg_iset with chg_bias, closed through a device of the sense unit's size, with VCVL at the
       level that chg_cv gives in cc, at the VCTL of each comparison point
   * - copy_error_low, copy_error_high
     - chg_core with chg_bias at 0.8 V headroom, GB at VHI (low range) or on GA (high range), the
       gate bisected until the sense current is the one R_SET takes at the sense voltage of the
       point
   * - ron_low_ohm, ron_high_ohm
     - chg_core with both gates at 0 V and 0.1 V headroom
   * - cv_point_v, cv_gain, cv_divider_a
     - chg_cv with chg_bias at VREF 1.2 V, V(BAT) bisected for VCVL at 0.3, 0.6 and 0.9 V, and
       the divider current at 4.2 V
   * - release_s, pulloff_s
     - chg_link with chg_bias and the pass gate capacitance, 68 pulses at 13.56 MHz through
       1 kohm from the full off state
   * - rev_on_v, rev_off_v
     - chg_well, VIN ramped at 5 mV/us down through a 3.3 V cell and back
   * - vdd18_on_v
     - chg_range with RANGE on VDD18, VDD18 ramped up after EN has reset the level shifter
   * - iset_cv_offset_v, iset_handover_v
     - chg_iset with the VCVL input held below VCTL, and swept through the handover
   * - soft_delay_s, soft_rise_s, soft_vsel_v, soft_fixed_s, soft_knee_v
     - whole-charger transients on the high range at 10, 4 and 2 mA from the first pulse
   * - iq_a and the off_* table
     - supply currents of the blocks in these runs, and every block in its off state with VIN
       held at levels from 0 V up to the cell and at 5.5 V
   * - pre_tap, pre_offset_v
     - chg_mon with chg_bias and chg_cv, the cell at 2.0 V, VSET at VCTL 0.2 and 1.0 V
   * - pre_rise_v, pre_fall_v, rch_fall_v, rch_hysteresis_v
     - the same blocks, the cell ramped from 2.8 V to 2.35 V and back over 200 us each way, and
       from 4.16 V to 4.04 V and back over 400 us each way, VREF 1.2 V
   * - term_tap, term_offset_v, term_hysteresis_v
     - the same blocks, ISNS ramped from 1.5 to 0.5 times a tenth of VCTL and back over 400 us
       each way, at VCTL 0.2 and 1.0 V
   * - ratio_low, ratio_high, cv_vref_v, cv_level_v
     - the design ratios and the conditions of the cv run, written by the bench
   * - hold_off_s
     - a design value of 1 us, with no block run yet

The parameters of the last sign-off run:

.. include:: tables/model_parameters.rst

The bench then runs the model in Icarus and the whole charger in ngspice at 0.5 mA on the low
range and 10 mA on the high range, each with VCTL set from that corner's R_SET, 0.8 V of
headroom at the pins and VREF at 1.5 V, and prints the difference of the two cc currents (model
rows of the characteristics). It also runs the model at VCTL 0.2 V against 500 x 0.2 V / 200 kohm,
the figure that the planted R_SET length fault moves. For the charge cycle it runs the mon bench's
own deck on the whole charger and compares the precharge current (cell at 2.0 V, VCTL 0.2 V on the
low range and 1.0 V on the high range) and the cell current at which TERM asserts with the
model's. The model's termination current is found by bisecting the cell level to which the model
moves from cc, so TERM is judged on its asserting edge as in the whole charger's ramp.

tests/model/tb_chg_model.sv checks the model against its parameter file for link on, cc on both
ranges, the headroom limit, cv, the REV hysteresis, the range latch, link off with VG1 resting
high and low, and NaN outputs. tests/model/tb_charge.sv charges an 8 mAh cell at 8 mA on the
high range (1C) through cc and cv down to C/20. Its cell is a Thevenin model, 2 ohm in series
with 1 ohm and 100 s, whose open-circuit voltage is typed in from the example battery of
"Spreadtrum SC27XX PMICs Fuel Gauge Unit Power Supply Bindings" (Linux kernel devicetree
bindings, section examples, a 1900 mAh cell at 20 C) and scaled by state of charge. Because
the link turns off pulloff_s after the last pulse, the run gives a short burst of edges before
each 1 s step of cell time and holds the current of that moment over the step. Both benches run
in ``make unit`` with a hand-made example file and with the typical-corner file that ``make
model-params`` copies from a model bench run.

Layout
------

chg_core is drawn by layout/chg_core.py in 95,717 um2 (592.6 um by 161.5 um). The 2000 pass
units and the sense unit are W 3.5 um, L 7 um fingers in one VHI well, in 29 rows of 69 with
the sense unit at the centre of the middle row. Every fourth unit is segment A, in a pattern
that is point-symmetric about the sense unit, so the centroids of A, of B and of the whole array
lie on it. Every row is one continuous diffusion of an end dummy, 34 units, a 0.5 um off finger
on VHI, the centre unit, a second off finger, 34 units and an end dummy, so that every unit sees
the diffusion stress of a long row. The merge step writes the drawn sa and sb of every unit
into the extracted netlist. A dummy row lies above and below the array, the well tap bands lie
away from the sense unit's row, and a metal-strapped substrate tap ring surrounds the well,
10 um from the equaliser's NMOS. VIN and BAT are collected on metal 4 straps 13.95 um wide, and
the top level must reach them with at least 1.5 um of metal 4. A strap carries about 1.7 mA at
10 mA, and the farthest unit loses about 3.2 mV on VIN and 3.9 mV on BAT. Kelvin lines on metal 4
carry the sense drain and the pass drain beside it to the equalising OTA at the right, whose
input pair and output mirror are in common-centroid form with end dummies. The layout has no
DRC error in the KLayout and Magic decks and matches its schematic (signoff/chg_core.toml).

.. figure:: plots/chg_core_layout.png

   chg_core layout, drawn by layout/chg_core.py and plotted by layout/plot.py.

Curves
------

.. figure:: plots/charge.png

   Hand-over from cc to cv in the charge run at the typical corner: link on, cc at 5 mA on the
   high range into a 20 uF cell, cv at 4.20 V and link off. The small cell rises far faster than
   a real one, so the pin passes the cv point by the lag of the cv amplifier. Extracted core and
   schematic rest.

.. figure:: plots/taper.png

   cv taper, charge current against V(BAT) with the battery source swept, on the low range at its
   2 mA top and the high range at 10 mA (taper bench of signoff/curves/curves.toml, typical
   corner, extracted core and schematic rest).

.. figure:: plots/cv.png

   Charge current against V(BAT) on the low range, limited to 2 mA, at the typical corner, at the
   twelve points of the cv bench's search for the 1 mA crossing.

.. figure:: plots/link.png

   Detector run at the typical corner: pulses from a full off state, 100 us with no pulses and
   the pulses resting low, a second burst, then the pulses resting high.

.. figure:: plots/copy_mismatch.png

   Copy error of the 30 mismatch samples at each corner, with their mean and 3 sigma, at 1 mA on
   the low range and 10 mA on the high range (copy bench, extracted core and schematic rest).

.. figure:: plots/model_charge.png

   Charge of an 8 mAh cell from empty by the model with the typical-corner parameters
   (tests/model/tb_charge.sv, model).
