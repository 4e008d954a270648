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
except the loop margins, which use the core's schematic.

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
     - rectified input
   * - BAT
     - power
     - 3.0 to 4.2 V
     - cell
   * - GND
     - ground
     -
     -
   * - VDD18
     - supply
     - 1.62 to 1.98 V, may be absent
     - logic supply of the RANGE input only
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

Operation
---------

While pulses arrive, each edge of VG1 reaches the detector through 0.2 pF and discharges its
timing node, EN rises within about 0.1 us of the first edge, and the bias, amplifiers and
divider start. EN is gated by REV, which the well comparator asserts while VIN is less than about
50 mV above BAT, so the cell never feeds the input through the pass array. The current loop
starts from a pass gate at VHI and slews it down through its 25 pF Miller capacitor, so the
current comes on about 50 us after the first pulse and settles about 30 us later (charge
bench, typical corner, cell 20 mV below the cv point). This is the charger's soft start. The cv
amplifier starts with VCVL at 0 V, so a full cell gets no current while it settles.

When the pulses stop at either level, the timing node recharges through a leak of about 150 nA,
and after about 10 us EN falls, the gate pull-ups take GA and GB to VHI and the bias stops. With
VIN at 0 V the cell only reaches devices in the VHI well, which is held at the higher of VIN and
BAT.

On the high range the range switch joins GB to GA. On the low range, and whenever VDD18 is
absent, GB is held at VHI. If VDD18 is lost while the charger runs on the high range, the high
range holds until EN next falls.

Characteristics
---------------

Limits are the specification's. Worst figures over the corners of each row come from the run
named in the README's results table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Worst figure
   * - Charge current error
     - whole charger, 5 mA on the high range, pulses running, tt
     - -5 to 5 %
     - 0.31 %
   * - Copy error, 3 sigma
     - 1 mA low range and 10 mA high range, 0.8 V headroom, 30 samples, every corner
     - -5 to 5 %
     - -3.11 % (1 mA, slow)
   * - cv point, 3 sigma
     - 1 mA crossing, low range limited to 2 mA, VIN 4.5 and 5.5 V, 30 samples, every corner
     - 4.165 to 4.235 V
     - 4.1785 V (fast, 4.5 V)
   * - Voltage held in cv
     - whole charger at 4.5 V input, every corner
     - 4.165 to 4.235 V
     - 4.2186 V (slow)
   * - Headroom droop
     - 10 mA at 300 mV against 500 mV headroom, slow, 3.6 V input
     - -5 to 5 %
     - -0.31 %
   * - Cell drain, link off
     - VIN pulled to 0 V through the rectifier load, fast, 85 C
     - at most 300 nA
     - 10.8 nA
   * - Release
     - first pulse to EN, from a full off state
     - at most 1 us
     - 0.087 us
   * - Pull-off
     - last pulse to GA and GB within 100 mV of VHI, pulses resting low or high
     - 2 to 50 us
     - 6.1 us (fast) to 13.6 us (slow)
   * - Overhead
     - input current less cell current at 10 mA, tt
     - at most 60 uA
     - 35.4 uA
   * - Current loop margin
     - 0.5 mA low range, 10 mA high range
     - at least 45 deg
     - 64.4 deg
   * - cv loop margin
     - both ranges, 0.1 and 1 mA, 8 mA on the high range, 0.2 and 5 ohm
     - at least 45 deg
     - 57.4 deg (slow)
   * - Equaliser margin
     - 1 and 10 mA
     - at least 45 deg
     - 85.0 deg
   * - Bias start-up
     - enable edge to within 5 %, on a 100 us input ramp and at a re-enable after 100 us off
     - at most 20 us
     - 0.82 us (slow)
   * - Reverse current
     - VIN 3.0 and 3.6 V, BAT 4.0 V, pulses running; and VIN falling through BAT
     - at most 1000 nA
     - 62.8 nA; 154 nA
   * - Well forward bias
     - VIN ramped 0 to 5.5 to 0 V, BAT 3.0 and 4.2 V; input cut at 10 mA
     - at most 0.3 V
     - 0.236 V (input cut, tt)
   * - Full cell
     - cell at 4.25 V, high range at 10 mA, 30 samples, every corner
     - -1 to 1 uA
     - 0.016 uA

   * - Cell drain, part-way input
     - steady VIN from 0 V to a 4.2 V cell, link off, fast, 85 C
     - at most 300 nA
     - 95.1 nA
   * - Set-current error, 3 sigma
     - VCTL 0.2 V (0.5 mA low range, 2 mA high range) against R_SET as simulated, 30 samples
     - -5 to 5 %
     - 4.52 % (2 mA, slow)
   * - Full cell at enable
     - cell at 4.25 V, high range, mean cell current after the first pulse
     - -5 to 1 uA
     - -0.05 to -1.67 uA (the cv divider draws from the cell)

The reverse, well, drain sweep, set-current, full cell and VCVL margin limits are the project's
own, from its design reviews. The real-number model and its comparison with the transistors are
not built yet.

Layout
------

chg_core is drawn by layout/chg_core.py in 92,407 um2. The 2000 pass units and the sense unit
are W 3.5 um, L 7 um fingers in one VHI well, in 29 rows of 69 with the sense unit at the centre
of the middle row. Every fourth unit is segment A, in a pattern that is point-symmetric about the
sense unit, so the centroids of A, of B and of the whole array lie on it. A dummy row lies above
and below the array and a dummy at each end of every row. VIN and BAT are collected on metal 4
straps, and Kelvin lines on metal 4 carry the sense drain and the pass drain beside it to the
equalising OTA at the right, whose input pair and output mirror are in common-centroid form.
The layout has no DRC error in the KLayout and Magic decks and matches its schematic
(signoff/chg_core.toml).

.. figure:: plots/chg_core_layout.png

   chg_core layout, drawn by layout/chg_core.py and plotted by layout/plot.py.

Curves
------

.. figure:: plots/charge.png

   Charge run at the typical corner: link on, cc at 5 mA on the high range into a 20 uF cell,
   handover to cv at 4.20 V and link off. The small cell rises far faster than a real one, so
   the pin passes the cv point by the lag of the cv amplifier.

.. figure:: plots/cv.png

   Charge current against the battery source on the low range, limited to 2 mA, at the typical
   corner.

.. figure:: plots/link.png

   Detector run at the typical corner: pulses from a full off state, 100 us with no pulses and
   the pulses resting low, a second burst, then the pulses resting high.
