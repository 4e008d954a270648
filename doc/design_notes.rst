Design notes
============

Each entry is a failure met while the charger was built, with its cause and the fix that went
in. Runs are ngspice simulations at the typical corner unless stated, on the schematic of every
block, and once chg_core was drawn on its merged extraction.

Current loop and pass array
---------------------------

Skew of the VCVL input had the wrong sign
   The first skew of the min-select pair made the VCTL side the stronger one. With VCVL at its
   floor the current loop then still regulated V(ISNS) to a few tens of millivolts, and a full
   cell kept a sense current. The VCVL input device is now 16 units against one on the VCTL
   side, so it wins by about 0.1 V and a VCVL at its floor turns the pass array off. The full
   bench holds this over mismatch (row full_cell_off).

Slow turn-on of the current loop
   The ENB clamp holds the driver gate at GND while the charger is off, so after EN rises the
   first stage charges the 25 pF Miller capacitor from 0 V and then slews GA from VHI. In the
   charge bench at the typical corner, with the cell 20 mV below the cv point, the current starts
   about 50 us after the first pulse and settles within 2% about 30 us later (schematic). This is
   kept as the soft start of the charger, and the charge bench leaves room for it.

No-input clamp drained the cell
   The clamp that holds the chg_iset driver gate low with VIN at 0 V was an inverter on VHI with
   VIN on both gates. With VIN part-way up both devices conducted and the cell fed the through
   current, 37 uA at VIN 1.8 V (drain_sweep bench, fast corner). The pull-down of the clamp is now
   gated by EN, which is high only with VIN above the cell, where VIN has already turned the
   pull-up off. A long PMOS or a res_high_po pull-up would still have drawn current from the cell.

Set-current offset from the load mirror
   The 250 kohm degeneration of the chg_iset input pair multiplies the load mirror's current
   mismatch by the 0.25 V across it, and passes on the pair's and the resistors' mismatch
   unchanged. The input offset sigma was 6.3 mV, about 11 % of the set current at 3 sigma at
   VCTL 0.2 V. Each load is now a stack of five 6/20 devices (600 um2) under a 40/2 device on the
   same gate, the pair is 80/10 (800 um2 a side) and the degeneration resistors 1 um wide. The
   offset sigma is 0.96 mV (cc_set bench, 30 samples at each corner).

Systematic offset from unequal drain voltages
   drain1 sits at the mirror's gate-source voltage and drain2 at that of the output device XN5,
   0.45 to 0.77 V apart. The wide device above each stack holds the stack drains within a few
   millivolts of each other, which brought the mean offset to about 2.3 mV. Shrinking XN5 to
   2/2 to lift drain2 halved the offset but took the cc loop margin to 42.7 degrees (tt), so XN5
   stays 10/1.

Sense unit at the bottom of each range
   At VCTL 0.2 V the sense current is 1 uA, where the 24.5 um2 sense unit alone gives about 1.5 %
   sigma of the set current (a run with the sense unit free of mismatch fell from 1.7 % to 0.51 %
   sigma, tt, 30 samples, schematic core). With the repaired chg_iset the set-current rows read
   4.31 % at 0.5 mA and 4.52 % at 2 mA at 3 sigma on the extracted core (slow, the worst corner),
   and 6.13 % and 6.23 % when the same 30 samples are drawn over the schematic core (slow). The
   two netlists hold the same devices in another order, so the samples fall differently, and the
   spread between them shows how little margin the rows have. A larger sense unit, with the pass
   array grown to match, would give the margin.

cv amplifier
------------

First stage output floating while off
   VCVL was pulled to GND while the charger was off, and the first stage output floated near 2 V.
   After EN rose the amplifier had to bring that node down through the Miller capacitor with a
   few millivolts of error, and the charge current came on about 100 us after the first pulse in
   the charge bench. The first stage output is now held at GND with VCVL.

Output parked high let a full cell take current
   For a faster start VCVL was next parked at its high level while off, through a weak pull-up
   with the clamp foot opened. A transient from enable with the cell at 4.25 V on the high range
   then let about 0.24 mA flow for some 20 us, because VCVL came down more slowly than the
   current loop's soft start. VCVL is parked at 0 V again. The same transient, run outside CI at
   the typical corner, then gives only a spike below 0.06 mA at the first pulse edge and no
   charge current after it.

Late cv handover in the charge run
   The charge bench's cell rises 0.25 mV/us, far faster than a real cell. The amplifier only
   leaves its cc state when the error at the divider tap has been integrated long enough to
   swing VCVL from its high level down to VCTL, so the pin passed 4.20 V by about 30 mV. Three
   changes went in. The high clamp is one diode and 300 kohm (about 1.5 V) instead of two diodes
   (about 1.9 V), which still leaves VCVL at least 0.45 V above VCTL at 10 mA (copy bench, slow).
   The first stage tail is 2 uA instead of 1 uA and the Miller capacitor 1.8 pF instead of
   3.6 pF, which moves the worst cv loop margin at the typical corner from 84 to 70 degrees. The
   charge bench uses a 20 uF cell. In the charge bench at the typical corner the pin now rises
   to about 4.217 V before the current tapers and holds 4.216 V, against 4.198 V from the cv
   bench, and the figure charge.vbat_cv_v includes this overshoot. The overshoot grows with the
   square root of the cell's slope, so for a real cell rising 0.2 mV/s it scales to well below a
   millivolt. That is an estimate and was not simulated.

Offset of the first stage loads
   With single load devices the loads carried most of the amplifier's offset, and the cv figure
   spread too far over mismatch. Each load is now two long devices in series, which lowers its
   gm and so its share of the offset.

Right half-plane zero
   The Miller capacitor alone left a right half-plane zero at the gm of the second stage over
   the capacitance. A 150 kohm resistor in series moves it into the left half-plane.

First stage wound up while the divider came down
   Once chg_mon was added, the charge bench at the slow corner with a 4.5 V input stopped with
   no cv phase, because the current tapered only after the pulses had stopped (schematic blocks,
   extracted core). While EN is low the divider foot is open and every tap sits at the cell
   voltage. The recharge pair's 600 um2 gate on VRCHT, 19 kohm above the tap, then held the tap
   above VREF for 7.8 us after EN, against 1.0 us before chg_mon (40 us runs of the same deck).
   Over that time the first stage rose to about 2.8 V, and with the cell 20 mV below the cv
   point it came back down only at the pace of a few millivolts of error. VCVL crossed VCTL
   (0.5 V) about 90 us into the run instead of about 28 us, and the current followed some 60 us
   late. Two changes went in. The recharge pair's body moved to VIN (see Charge cycle), which
   took the time above VREF to 3.2 us, but on its own left 5.3 us of cv against the 20 us of the
   row, with a soft start of 136 us. The clamps of VCVL and of the first stage now also let go
   only after a delay, two bias units in series charging 0.47 pF to an inverter threshold, and
   they clamp again at once when EN falls. In a 40 us run of the same deck the tap now lies above
   VREF for 3.2 us after EN and the clamps let go 3.4 us after EN, only 0.2 us later. Released
   from 0 V with the tap settled, VCVL rises to about 1.2 V within 2 us. The charge bench at the slow corner with a 4.5 V input now reads 50.6 us of cv, a soft start
   of 81.7 us and 4.2207 V held, against 47.1 us, 96.9 us and 4.2189 V before chg_mon (schematic
   blocks, extracted core). The stability bench at the typical corner reads the same margins
   before and after both changes (current loop 60.6, cv loop 58.6 and equaliser 85.5 degrees).
   At the typical corner the charge bench reads -0.15 % cc error, 122.5 us of cc and a soft start
   of 58.7 us at 5 V, and 90.4 us of cv with 4.2185 V held at 4.5 V. The full-cell enable bench
   reads -1.52 uA at the typical corner and -0.05 uA at the slow corner, so the fast rise of VCVL
   after the release lets no current into a full cell.

Detector and link
-----------------

Level-sensing detector
   The discharge device of the timing node was driven by the level of VG1, so pulses that stop
   high kept the charger on. VG1 is now coupled through 0.2 pF with a 45 kohm return, so only
   edges discharge the node. DC benches hold the timing node at 0 V with a source, which is the
   state that running pulses give.

Release without pulses on a fast input rise
   With the timing capacitor returned to GND, a fast rise of VIN left the node behind the
   Schmitt threshold and released the gate with no pulses. The capacitor returns to VIN.

Gate overstress of XGP1 at release
   At the first pulse edge the discharge device pulled the timing node vb from VIN to 0 V within
   about a nanosecond. The charge of XSN1 and XSN2 turning off drove the Schmitt output sp to
   -0.43 V for about 2.6 ns, which put 5.93 V across the gate of XGP1 with VIN at 5.5 V (link
   transient at the fast corner, first burst). A 60 kohm res_high_po in series with the discharge
   device slows the fall of vb to about 20 ns, and sp then stays above -0.04 V (5.54 V across the
   gate). A 50 fF capacitor on sp in addition changed this by only 3 mV and was not kept. The
   release time at the fast and slow corners rose from 0.003 us to 0.09 us, and the pull-off time
   did not change (link bench, fast and slow corners).

Bias and well
-------------

Bias stall with a weak enable
   An EN high level a volt below VIN half-turned the off devices of the bias and stalled the core
   near zero current. EN is driven to VIN, and the start-up leg was reworked with three long
   diodes that hold its pull-up to tens of nanoamperes while the core runs.

Well switch chatter
   The first well comparator had no hysteresis and chattered where VIN crosses BAT. A hysteresis
   sink that is on while VIN drives the well was added. The REV output was then skewed so that it
   asserts about 50 mV before VIN falls to BAT and releases about 80 mV above it, which keeps the
   pass device off while the link sags through the cell voltage.

Well comparator drew from the cell
   The cell-side branch XM2 of the well comparator carried 4/7 of the tail current set from VIN,
   so with VIN between about 1.6 V and the cell the cell supplied it, 347 nA at VIN 4.2 V
   (drain_sweep bench, fast corner). The reference of the tail mirror is now 28 units against the
   4 fixed and 3 switched ones, and XM1 is 4 units against the 3 of XM2 to keep the trip skew. The
   same bench then reads 95 nA.

Well rail at an input cut
   With the rectifier source stepped to 0 V behind 10 ohm and its 10 nF storage while the charger
   ran at 10 mA, VIN fell below the cell within about 25 ns. The common-gate node of the well
   comparator could only follow through its 8 Mohm tail resistor, so the input-side switch stayed
   on for about 70 ns and dragged VHI 0.87 V below the cell (well bench, input cut, typical and
   slow corners). A 1.3 pF capacitor from VIN to the common gate now carries a fast input fall
   straight to the comparator. The CMPB inverter is shorter and the SA and SB drivers stronger,
   and the cell-side switch XMSB is twice as wide, because after the flip it must feed the gate
   pull-ups as well as the well. The largest forward bias of that case fell to 0.22 V at the
   typical corner. A PMOS that pulls SA to VHI when VIN falls a threshold below VHI was tried
   first and changed nothing, because VHI followed VIN down within the threshold.

Benches and simulator
---------------------

Tight relative tolerance
   Setting reltol to 1e-4 for every run made the transient benches about five times slower with
   no change in their figures, so the simulator defaults are kept.

cv phase of the charge run read from the voltage
   The first charge measurement took the cv phase to start where the pin came within 5 mV of its
   level at the end of the run. A run that never left cc, with the pin still rising, then
   reported a cv time. The cv phase now starts where the current, having come within 2% of its
   cc level, falls through 90% of it, and a run whose current never tapers gives no figure. The
   gap between the two levels keeps the current ripple of the pulses from making a crossing.

Loop gain that never reaches 1
   With 0.2 ohm of battery resistance and a small current the cv loop gain stays below 1 at every
   frequency, so it has no crossover and the margin measurement stopped with an error. Such a
   case is stable at any phase. It is listed apart, with its largest gain, and a loop with no
   crossing case at all still fails.

Loop-gain probes in a loop of analyses
   ngspice drops vectors when a new analysis starts a plot of its own, so the case table of the
   stability bench lives in the constants plot and values are carried in control variables.
   Instance parameters such as the AC magnitude of a probe are changed with alter.

Case names in control variables
   A control variable holding the text 1ma is read by ngspice as the number 0.001 when it is
   substituted, so a figure name built from it printed as error_0.001_pct. The copy bench prints
   each figure name literally in its own branch.

Figure printed by a deck and by its script
   When a deck and its post script print the same figure name, only the script's value is judged.
   The reverse bench printed the current of its 3.0 V hold from the deck and that of its 3.6 V hold
   from the script, so the 3.0 V case went unjudged. The script now reads both holds.

Cell current at enable includes the divider
   The full-cell enable bench first took 2000 times the R_SET current as the pass current. At the
   first pulse V(ISNS) swings with the charge of the sense line and read as several milliamperes
   for half a microsecond, with no matching current into the cell. The bench reads the cell
   current, which includes the 1.5 uA that the cv divider takes from the cell while the link runs.

Port named GND
   ngspice treats a node named GND as the global ground, also as a subcircuit port. Every block
   names its ground port GND, so the blocks must only be used with that port tied to node 0.

Slow cv bench
   With chg_mon in the charger, every point of the cv bench's dc sweeps went through gmin stepping
   in the sign-off's runs, which set the HSPICE compatibility that the kit's cells need, and one
   run of its coarse and fine sweep (46 points) took about 57 s at tt and 4.5 V. The cv bench
   makes 180 runs, so it was the largest part of the sign-off. The bench now brackets the 1 mA
   crossing by halving the battery source from 4.10 to 4.30 V in ten operating points after the
   two ends, which leaves 0.2 mV of source between the points either side of the crossing (the
   fine sweep had 0.5 mV). A run takes 10 to 18 s. On the extracted core with the schematic rest,
   at tt 4.5 V, tt 5.5 V, slow 4.5 V and fast 5.5 V, the search gave 4.19785, 4.19792, 4.19823 and
   4.19706 V against 4.19784, 4.19791, 4.19822 and 4.19706 V from the sweeps, no mismatch. In two
   mismatch samples at tt and 4.5 V it gave 4.202307 and 4.192446 V against 4.202298 and 4.192435
   V. The search reads about 10 uV higher.

Slow transients of the whole charger
   With chg_mon and chg_ifc in the charger, each transient of the whole charger under pulses took
   2 to 2.5 times as long as before. In the first 12 us of the charge run at tt and 4.5 V
   (schematic rest, extracted core) the charger took 27690 Newton iterations at 6794 time points,
   of which 960 were rejected, against 19142 iterations at 5490 points (579 rejected) in the
   charger as it was before the two blocks. With the clock squarer's input of chg_ifc tied to
   ground the count fell to 19623 iterations at 5529 points (596 rejected), so the extra time
   steps come from the clock path that follows VG1 at 13.56 MHz. The rest is the cost of the added
   devices in every iteration. A capacitor of 2.302 fF (the input capacitance of
   sky130_fd_sc_hd__inv_1 in the kit's Liberty file at tt, 25 C and 1.80 V) in place of each kit
   inverter that loads a VDD18 output left the count unchanged, so the benches keep the inverters.
   In the same 12 us window KLU took 22.3 s against 29.3 s for the default sparse solver at the
   same iteration count. The charge, link, full_enable, overhead, well, reverse, startup, range
   and hold benches now use it. In single runs at tt their figures moved by at most 0.005 us
   (start-up settling), 0.004 us (pull-off), 0.003 us (charge times), 0.0015 uA (full-cell current
   and VG1 current), 0.9 nA (reverse sweep) and 1.6 mV (one of the well's forward biases, not the
   worst), each far inside its row. The mon bench gained only 7% (34.4 s against 32.1 s), and its
   termination figure on the low range moved from -4.25% to -4.58%, about one 2 us step of its
   ramp, so it keeps the default solver. The copy bench was not compared back to back and also
   keeps it, and so does the stress bench.

CI past its time on a slower machine
   A clean-clone CI run of commit f871f5e on an 8-core machine that takes 1.4 to 1.5 times as
   long per run as the one of the run-time table stopped after 131 minutes, over CI's 120. Its
   charge, reverse, hold and stress runs had hit their 20-minute time-outs and gave no figure.
   Cause: each period of a PULSE source holds four breakpoints, and after each ngspice cuts the
   step to a tenth of the 2 ns edge, so every transient under pulses took about 41 accepted
   points a period. Fix: benches/pulses.sp gives the pulses as a tanh of a sine (edges of 1.6 ns
   from 10 to 90 %, as a 2 ns ramp), with no breakpoints. In the first 25 us of the charge run at
   tt it took 38217 Newton iterations and 4616 accepted points (2878 rejected) against 60449 and
   12926 with PULSE. With the trapezoidal rule's default xmu of 0.5 the gate input behind its
   1 kohm then rang from point to point, up to 0.12 V past the rails; xmu = 0.1 keeps it within
   1 mV. The figures of each changed bench at tt are in the commit that made the change; the
   largest moves were the well's forward bias in the input cut (0.191 V against 0.223 V), the
   reverse sweep (128.0 against 133.6 nA) and the bias start-up (0.896 against 0.850 us). The
   overhead bench keeps PULSE, because the new source's sparse points read the gate current
   about a quarter low (1.35 against 1.75 uA). The stress bench keeps PULSE with gear, where the
   new source saved no iterations. The copy and cc_set benches now use KLU (copy at tt 29 s
   against 39 s, same figures), copy and mon read their supplies from the sources instead of an
   operating point, the rows of the longest transients come first in the sign-off's queue, the
   long transients have 45-minute time-outs, and make signoff runs both configurations at once.
   The clean-clone CI run of commit fa7a592 on the slower machine then took 106 minutes and
   ended green (README, section Run time).

Model and its block runs
------------------------

Dc sweeps of the cores
   The model bench first swept the common gate of two cores over 1900 points in one dc
   analysis, beside the current-set and cv blocks. ngspice fell back to gmin stepping at nearly
   every step and the sweep took almost four minutes. Each core's gate is now bisected with
   operating points until its sense current is the one R_SET takes at the sense voltage of its
   point, which takes about 1 s for both.

Six digits in control variables
   A value passed through a control variable keeps six significant digits, so a bisection of
   V(BAT) held in volts stopped at 10 uV, which is a sixth of the 0.6 mV over which the cv output
   swings. The cv gain came out as exactly 1000. The bisection now counts microvolts above 4.0 V
   and hands the voltage to alter as a vector, which keeps its full precision.

Taper sweep of the source, not the pin
   The fine sweep of the high-range taper first ran the battery source from 4.193 to 4.200 V. At
   10 mA the pin sits 10 mV above the source behind the cell's 1 ohm, so the sweep began past the
   knee and its 5 mA measure found nothing. The fine sweep now starts at 4.185 V. The knee
   figure is also printed right after its measure, because the next analysis starts a plot of its
   own and the measured vector is gone.

Open-circuit curve below the cv point
   The typed-in open-circuit table of the model's charge run ends at 4.185 V for a full cell,
   below the cv point of about 4.198 V, so the cell could never reach cv. The last segment of the
   table is extended above a full cell, and the run ends at C/20 with about 101% of the nominal
   charge delivered.

Layout of chg_core
------------------

Implant gaps at diffusion breaks
   psdm drawn island by island left 0.15 um gaps at the diffusion breaks beside the sense unit
   (psdm.1, 62 errors). One psdm per row removed them.

Contacts at the ring corners
   The sides of the tap ring overlapped at the corners, and so did their contacts (licon.1 and
   .2, ct.1 and .2). The sides now abut, and li and metal 1 bridge the corners.

via3 on narrow spines
   via3 arrays on the 0.6 um metal 3 spines reached the spine edges (via3.4). One centred column
   of via3 is drawn.

Latch-up distance in the array
   p diffusion in the 150 um tall array lay more than 15 um from an n tap, and the equaliser's
   NMOS lay too far from a p tap (Magic LU.3 and LU.2). Six n-tap bands, symmetric about the
   middle row, and p-tap rows between the NMOS rows were added.

Slow sweep in the core bench
   A 1 mV sweep of the gate source over 2.7 V took 59 s, with gmin stepping at each point. A
   20 mV sweep and then a 0.5 mV sweep around the 10 mA crossing take 0.5 s.

A failed extraction stopped the layout fault
   signoff extract refuses a layout that does not match its schematic, so a make layout that
   stopped on it made the build of the sense gate length fault fail, which counts as no catch.
   make layout now goes on without a merged netlist, and the lvs check of the sign-off reports the
   mismatch.

Crossings
---------

Each block's shortest bench was run once at the crossings that the specification's ranges allow
(``make crossings``, schematic of every block but chg_core, which is its merged extraction, no
mismatch). Every figure stayed within its row. The cv bench ran at 4.5 and 5.5 V at each
crossing, because at 3.6 V the input lies below the cell and the run has no cv point. The drain
sweep sets its own input and was not run there.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 85 C, 3.6 V
     - ff, 0 C, 5.5 V
     - ff, 85 C, 3.6 V
     - ss, res and cap low
     - ff, res and cap high
   * - copy error 1 mA, %
     - -0.10
     - -0.31
     - -0.09
     - -0.12
     - -0.24
   * - copy error 10 mA, %
     - -0.014
     - -0.030
     - -0.012
     - -0.013
     - -0.027
   * - set-current error 0.5 mA / 2 mA, %
     - 1.30 / 1.45
     - 0.20 / 0.45
     - 1.21 / 1.36
     - 0.66 / 0.81
     - 0.43 / 0.67
   * - cv point, V (4.5 and 5.5 V)
     - 4.1971, 4.1972
     - 4.1981, 4.1981
     - 4.1973, 4.1973
     - 4.1977, 4.1978
     - 4.1974, 4.1975
   * - drain, nA
     - 9.5
     - 9.2
     - 10.8
     - 9.2
     - 10.8
   * - release, us (5 V)
     - 0.090
     - 0.084
     - 0.087
     - 0.089
     - 0.090
   * - pull-off, us (5 V)
     - 8.09 to 8.12
     - 10.83 to 10.87
     - 8.66 to 8.69
     - 7.20 to 7.23
     - 11.57 to 11.60
   * - cc / cv / eq margin, deg
     - 67.4 / 64.7 / 85.8
     - 62.9 / 55.4 / 86.0
     - 65.9 / 66.0 / 86.0
     - 63.6 / 57.8 / 85.2
     - 66.7 / 67.8 / 86.5
   * - bias start-up, us
     - 0.76
     - 0.76
     - 0.76
     - 0.68
     - 0.86
   * - well forward bias, V
     - 0.211
     - 0.192
     - 0.208
     - 0.199
     - 0.202

Model checked away from its fit points
--------------------------------------

Soft start set by the control voltage
   The first soft start of the model was a fixed delay and rise after EN. Whole-charger runs at
   the typical corner showed that the time to half the current depends on VCTL and hardly on the
   range: 32.6 us at 1.0 V, 38.4 us at 0.6 V, 52.3 us at 0.4 V and 93.8 us at 0.2 V on the high
   range, and within 2% of these on the low range. The first stage of chg_iset slews the gate
   with a current of about VCTL over its degeneration until the tail saturates, near 0.76 V. The
   model's start now stretches as t0 + K / min(drive, knee), fitted from three runs on the high
   range (10, 4 and 2 mA), and is compared on the low range at 0.75 and 1.5 mA.

Soft-start runs too short at the fast corner
   The soft-start runs first stopped at 1.5 times the half time of the 10 mA run, scaled for the
   drive. At the fast corner the last few percent of the current arrive slowly, and the 1.5 mA run
   ended before its current had settled to 1%, so the bench stopped. The runs now last twice as
   long, which adds about 4 s at the typical corner.

Soft start worked out again after it had ended
   The model first took the progress of the soft start from the present drive at every step. When
   the drive fell after the start (a full cell, or a lower VCTL), the stretched time put the start
   back before its delay and the current fell to zero. This hid a planted bug of the full-cell
   current. The start now ends for good once its progress reaches one, until EN next rises.

Input part-way above the cell with the link off
   With the link off and the input 0.3 V above a 4.2 V cell, the well block passes about 7 uA into
   the cell, slowly decaying (about 6 uA in the whole charger at the typical corner), while at
   5.5 V the current is a few nanoamperes. The level does not settle within a 40 us hold, so the
   link-off table of the model stops at 4.1 V below the cell and takes its last point at 5.5 V.
   The model interpolates straight between the two and does not show the current near 4.5 V.

Held levels read past the end of the run
   The window at the end of the last held level was computed as the level count times the hold
   and lay a rounding step past the last time point, so the mean was refused. The window now ends
   at the last time point.

Continuous unit rows of chg_core
--------------------------------

Off gates with no route to VHI
   The two gate lines of every row run on metal 1 over the heads of all its fingers, so an off
   gate in the middle of a row could not reach VHI without cutting them. Each column of off gates
   is now one poly stripe through all the rows, contacted to VHI in the dummy rows, and the tap
   bands are broken where the stripes cross them.

One off finger moved the centroid
   A single off finger beside the sense unit shifted the right half of every row by one pitch,
   which put the sense unit half a pitch off the centroid of A and of the whole array. An off
   finger on each side of the centre unit restores the symmetry, and the sense unit then has
   equal sa and sb.

Sense pad shorted to the drain lane
   With a 0.5 um off gate between the sense drain and the next drain strip, the 1.6 um metal 2
   pad of the sense drain reached the drain lane. The merge step's layout measurement found the
   sense unit in the class of segment A, with its drain on BAT. The pad now ends 0.18 um short of
   the lane.

No room for end dummies in the output mirror
   Two 8 um dummies would have made the mirror row 50 um long, beyond the equaliser's spines. The
   mirror is now a quad of two rows and the input pair two mirrored islands, each with a shorted
   dummy at both ends, so the two halves share their centroid and see the same diffusion lengths.
   The equaliser's NMOS carry no sa and sb in the merged netlist, because only the array well is
   measured.

cc_set rows after the drawn sa and sb
   With the merged core carrying sa and sb, the cc_set rows at the slow corner read 5.79% (0.5 mA)
   and 5.89% (2 mA) over 30 samples, against 4.31% and 4.52% before. Without the mismatch the
   error moves from 0.54% to 0.71%, which is the stress of the row ends that the average pass
   unit sees and the centre unit does not. The rest is the draw: the merged core now has 133
   instances instead of 21, so the seeded samples fall differently. Over 100 samples the old core
   reads 5.14% and the new one 5.94%, so the row was already marginal. Two more end dummies a row
   would remove only a quarter of the stress term for 2,400 um2, and none is drawn. The spread
   comes from the sense unit's mismatch at 1 uA and the mean from the current-set amplifier's
   offset (1.5 mV at the slow corner), neither of which the layout sets.

Charge cycle
------------

chg_mon holds the precharge, termination and recharge comparators, the VCTL divider and the
precharge switch. Each comparator is a PMOS pair on an NMOS mirror of long stacked devices, a
common-source second stage and an inverter to 0 to VIN. The judged edge of each threshold is the
one where the comparator is balanced, and a current switched by its output moves the other edge,
so the hysteresis does not enter a row. Figures are from the mon bench (whole charger, extracted
chg_core, schematic of the other blocks).

Sizing of the termination pair
   The termination comparator compares V(ISNS) with VCTL/10, 20 mV at VCTL 0.2 V, so 1 mV of
   offset is 5 % of the termination current. The pair is 160/20 (eight 20/20 devices, 3200 um2 a
   side) at 0.5 uA a side, deep in weak inversion. With the input near 0 V its source would sit
   below the 1.1 V gate of the NMOS load, so the pair's body is tied to VIN, which raises its
   threshold and keeps its drains in saturation. Each load is five 8/20 devices in series (800
   um2, w/l 0.08), whose gm is about a fifth of the pair's, so their mismatch adds little. The
   second stage is a single 1.6/20 device of the same w/l, because the load's size on the first
   stage's output made the comparator lag the ramp of the bench by several millivolts. The
   hysteresis is a 21 nA sink (two 0.42/20 in series) on the mirror side while TERM is asserted,
   about 2 mV at the input, so TERM is released about 10 % above the termination current.

Figures of the first cut
   The mon bench (whole charger, extracted chg_core, schematic rest) reads, at 3 sigma over 30
   samples at tt and over 10 samples at slow and fast: precharge current -10.4 to 10.8 % (low
   range) and -4.3 to 4.2 % (high range), precharge threshold 2.594 to 2.623 V, termination
   current -16.8 to 5.1 % (low range) and -8.3 to 2.6 % (high range), recharge threshold 4.080 to
   4.115 V. With the cell at 0 V and 1.5 V the current is at most 23.2 % of the set current, and
   VHI lies within 3 mV of VIN. The termination figure's sigma is 3.2 % of the termination current
   on the low range at tt, which is the pair's offset together with the copy error at 0.1 uA of
   sense current.

Thresholds lost in dc sweeps
   A dc sweep of the cell through the precharge band read 2.59 V in both directions, with no
   hysteresis. The whole charger needs gmin stepping at many points of a sweep, which starts the
   comparators afresh, so a sweep does not keep their state. The thresholds now come from slow
   transient ramps of the cell (200 us each way for precharge and recharge, 800 us for
   termination).

Hysteresis larger than designed
   A sink of 0.6 uA (60 % of the tail) on the precharge comparator gave 258 mV of hysteresis at
   the cell against 100 mV, because the 6/6 pair at 0.5 uA a side is not in weak inversion and
   so needs more input to steer the current. The sink is now 0.2 uA, which gives 94 mV (tt), 78
   mV (slow) and 126 mV (fast). The recharge sink went from 9 % to 1.7 % of the tail for the
   same reason, and its hysteresis from 35 mV to 17 mV (tt). With the larger recharge pair below,
   1.7 % gave 11 mV, and the sink is now 3 % of the tail.

Recharge threshold at the edge of its row
   Over 30 samples at tt the recharge threshold read 4.0726 V at 3 sigma against 4.07 V, with a
   mean 4.6 mV low and a sigma of 7.6 mV. About half of the spread came from the 150 um2 pair,
   whose offset counts 3.4 times at the cell, and the mean from the comparator's lag on a ramp of
   0.75 mV/us. The pair is now 600 um2 a side (two 20/15 devices), and the ramp runs from 4.16 V
   to 4.04 V over 400 us each way (0.3 mV/us).

Recharge pair pulled the cv divider at enable
   The recharge pair first had its body on its common source. After EN rises the 1 uA tail takes
   several microseconds to lift that node across the pair's gate capacitance, and the rise coupled
   into VRCHT and the cv tap below it, which held the tap about 0.3 V above its final level for
   several microseconds (charge bench, slow corner, 4.5 V input). The pair's body is now on VIN,
   as the termination pair's is, so the moving node reaches the gate only through the channel.
   The pair is the same on both sides, so the threshold moves only with the body effect on the
   mismatch. The mon bench at the typical corner without mismatch reads the recharge threshold at
   4.0969 V falling and 4.1131 V rising, against 4.0969 V and 4.1134 V with the body on the common
   source. The 30-sample runs of the recharge_threshold row were not made.

Current loop margin with the termination pair on ISNS
   The 3200 um2 gate of the termination pair sits on ISNS beside R_SET, which adds a pole to the
   current loop. Its phase margin fell from 64.4 to 60.6 degrees at tt (stability bench, schematic
   core), and reads 60.8 degrees at slow and 62.1 degrees at fast, so the row keeps its margin.

Comparator lag in the ramps
   With a second stage of the load's size (80 um2 of gate, 800 um2 for termination) on the
   first-stage output, the comparators lagged the ramps by several millivolts at the input, so
   the precharge threshold read 2.617 V and the termination current 41 % low. Each second stage
   is now a single device of the load's w/l on a small gate, and the termination ramp was slowed
   to 800 us. The precharge threshold now reads 2.607 V at tt.

Cv loop oscillated behind 1 kohm
   The first termination ramp drove the cell through 1 kohm to spread the taper over a few
   hundred millivolts. The cv loop gain grows with the series resistance, and at 1 kohm the cell
   current oscillated between a few and 200 uA, so TERM chattered. The ramp now runs behind 5
   ohm, the largest series resistance of the cv loop's margin, and the 1 kohm source is kept for
   an operating point, which has no loop dynamics.

Cv output stuck at its floor
   A termination ramp that took the cell current to zero on the low range left it at zero on the
   way back, because the cv output recovers slowly from its floor. The ramp now ends at 0.02
   times the set current. At the slow corner a straight-line estimate of the source level for
   that current fell short (the ramp stopped at 0.07 times the set current), so three secant
   steps on operating points now find it.

No model bin above 20 um
   Loads of 2/40 and 2/100 stopped ngspice with 'could not find a valid modelname', because the
   kit's continuous models bin nfet_g5v0d10v5 only up to a length of about 20 um. The long loads
   are stacks of 20 um devices.

Device ratings
--------------

The stress bench runs the whole charger at the fast corner with gear integration through a first
burst from the full off state, VG1 resting high for 60 us past pull-off and then falling, and a
second burst that ends in an input cut while charging at 10 mA. Its measurement walks the
simulated netlist and reads |Vgs|, |Vgd| and |Vgb| of every MOS device.

Discharge device of the detector over its rating
   VG1 reached the gate node vg of the discharge device XMD through 0.2 pF with a 45 kohm return,
   and no junction held that node. When VG1 fell after resting high, vg swung to -4.6 V while the
   drain sat at VIN, 10.05 V gate to drain (stress bench). A gate-grounded NMOS now holds vg
   above about -0.65 V, and an NMOS cascode with its gate on VIN sits between the discharge
   resistor and XMD, so the drain of XMD stays a threshold below VIN. XMD now sees at most 5.16 V.

Coupling current drawn from the gate driver
   The 0.2 pF coupling capacitor drew about 13 uA from the rectifier's gate driver. It is now
   20 fF with a 450 kohm res_high_po return. The overhead bench runs with real pulses and reads
   1.53 uA from the VG1 driver and 35.4 uA of overhead (typical corner). Release stays near
   0.09 us at the typical, slow and fast corners, and pull-off at the typical corner moved from
   9.66 to 9.78 us.

Clamp diode and the time step
   A kit pw2nd diode on vg (1 to 9 um2, also the lvt and 11 V forms) stopped the link run at the
   slow corner or the startup run at the typical corner with a timestep too small, at a few
   microseconds and with trouble reported on VG1 or VD18. The same decks ran to the end with the
   diode removed. The clamp is the drain junction and channel of a gate-grounded NMOS instead,
   which the MOS model handles without trouble.

Start-up leg of the bias below GND
   The 4 um long switch XMS1 at the top of the start-up leg pulled its own drain to -3.6 V with
   its channel charge at the enable edge, 6.1 V gate to source on XMS2. The switch is 0.5 um long.

Start-up kick below GND at pull-off
   The kick capacitor XCS was driven from EN, and every fall of EN pulled kick to -0.68 V, 6.08 V
   gate to bulk on XMS4. XCS is now driven by an inverter whose pull-down runs through a 1 Mohm
   res_high_po. A long pull-down device coupled enb into the node through its own gate, and a
   long device with a switch under it left a node between them that went 0.6 V below GND, so
   both were dropped. The bias start-up time did not change (0.70 to 0.77 us).

No-input node of chg_iset below GND
   The pull-up of noinput was gated by VIN, so with the link off and the input up the node
   floated, and the fall of EN pulled it to -0.27 V, 5.77 V gate to drain on the pull-up. The
   pull-up is now gated by EN, so the node is driven in both states. A VIN level below the cell
   still never turns both devices on (the drain_sweep bench reads 95 nA at the fast corner, as
   before). The pull-up is small and noinput carries 20 fF, so the gate charge of EN lifts it
   only 14 mV above VHI at release.

Stack midpoints of chg_mon at the enable edge
   The stress bench read 10.43 V gate to source on XPREN4A of chg_mon at 5.198 us, 0.11 us after
   the first enable edge. While EN is low the mirror gate premirror rests near 0.24 V, and it
   rises by about 0.9 V as the tail comes up. In the kit's quasi-static charge model each 2/20
   device of a stack draws part of its channel charge through the shared midpoint, whose own
   junctions hold about 1 fF. The midpoint pren4s1 followed the gate until both devices
   saturated, which removed their channel capacitance from the node, and then ran up to 11.8 V.
   The diode side (pren3s1) reached 7.4 V, a midpoint of the termination output stack 3.1 V and
   the midpoint of the termination hysteresis sink 7.0 V (5.8 V gate to source on XTERMH2A).
   chg_mon alone, driven by the port waveforms of that run, gave 11.4 to 11.5 V on XPREN4A with
   gear and with trapezoidal integration, and with a 0.2 ns step, so the figure is not an
   integration error. Every stack midpoint and every switched sink node now carries a 35 fF MIM
   capacitor (4 by 4 um), and none of their devices appears among the worst stresses of the
   stress bench.

Comparator stage nodes past the rails at the enable edge
   The first-stage holds (XPREO1, XRCHO1, XTERMO1) were released by enb and the second-stage
   pull-ups (XPREO2, XRCHO2, XTERMO2) by EN, within a nanosecond of the edge. Each pull-up left
   its channel charge on its output, 0.18 V above VIN. The termination pair turned on 0.1 us
   later and its drain charge pulled termfirst to -0.48 V, 5.99 V gate to drain on XTERMN5.
   The holds now follow EN through RC delays (0.8 Mohm and 0.2 pF for the first stages, 1.6 Mohm
   and 0.2 pF for the pull-ups), so the first stages are held while the tails come up, and both
   turn off slowly enough to return their charge to the rail. At the fast corner the first
   stages are released 0.28 us and the pull-ups 0.52 us after EN rises. The pull-ups let go last,
   because a first stage that rises while its output is held only by the second-stage current
   source lifted that output about 80 mV above VIN through the gate of the second stage. A device
   beside each RC sets the hold at once when EN falls. Without it the pull-ups came on after
   pbias had risen, and the second-stage outputs went 0.4 V above VIN at pull-off.

   After both changes the stress bench (fast corner, extracted chg_core, schematic of the other
   blocks) reads at most 5.82 V in chg_mon, against 10.43 V before, and the stack midpoints stay
   below 1.3 V. The worst device is XRCHN5, 5.82 V gate to drain at 7.76 us (its worst was
   5.81 V before). After the first enable the cv divider tap VRCHT falls from near the cell
   voltage to its divided level over about 3 us. The recharge tail current is spent on the
   common node, which the 600 um2 gate of XRCHP2 drags down with VRCHT, so the mirror carries no
   current and the same gate pulls rchfirst to -0.32 V. The termination pair sees 5.55 V gate to bulk while tenth
   lies 55 mV below GND after pull-off (XTERMP1) and while ISNS lies below GND (XTERMP2), as
   before. Every other device of chg_mon stays within 5.52 V.

   The mon bench at the typical corner without mismatch reads the same precharge currents,
   precharge rise threshold (2.6088 V), recharge thresholds and termination currents as before,
   within 0.01 % and 0.1 mV. The precharge hysteresis grew from 96.4 to 100.5 mV (falling
   threshold 2.5084 V against 2.5125 V). Mismatch samples and the other corners were not run.

Rail-level glitches at the fast corner
   With VIN at exactly 5.5 V, every node that couples a few millivolts past a rail puts a device
   over 5.5 V. After the fixes above the largest in these blocks are 60 mV in chg_cv (pbias
   above VIN and VCVL below GND at the first release), 37 mV at the Schmitt output of the
   detector, 36 mV on ISNS and 30 mV on VLEAK, and 1 to 17 mV at the enable inverters and on
   VHI at release. The level shifter of chg_range reaches 6.08 V.

Offset of the current-set amplifier at VCTL 0.2 V
-------------------------------------------------

Breakdown of the cc_set rows
   At the slow corner, over the 30 seeded samples on the merged core, the rows split into two
   independent parts. The sense copy Ibat/(ratio x Isense) reads 0.33% mean and 1.50% sigma on
   the low range (0.48% and 1.49% on the high range), and the same samples give 4.82% and 4.95%
   as mean plus 3 sigma with an offset-free chg_iset. The copy spread is the sense unit's
   threshold mismatch at 1 uA (gm/id 6.0, 2.4 mV sigma, 1.45%), the equaliser adds about 0.09%
   and the pass array's average less than 0.1%. The copy mean is 1.2 standard errors above its
   nominal value (-0.04% and 0.11%), so this draw is unfavourable. chg_iset added 1.48 mV of
   systematic offset (0.74%) and 1.14 mV sigma (0.57%), of which the load mirror gave 0.82 mV,
   the input pair 0.67 mV and the degeneration 0.19 mV. The cv input XP1V carries no current.
   The offset is the same in every sample with the core's mismatch removed, so the two parts are
   independent, and their correlation in the samples (0.2 to 0.3) is chance.

Attempt 1, drain level shift
   Cause: the load's diode holds drain1 0.45 V above drain2 (the gate of XN5), and the pair's
   intrinsic gain of about 290 turns that into 1.48 mV. A longer pair or a longer wide device in
   the load does not move it. Fix: a res_high_po of 1750 squares in the drain of XP2 drops the
   same voltage at the half-tail current. The systematic offset is -0.16, -0.04 and 0.36 mV at
   slow, tt and fast. The rows read 5.51% and 5.65% at slow, because the random part stays.

Attempt 2, larger pair and load
   The pair became 160/20 and each load stack ten 12/20 devices with an 80/4 device above it,
   four times the area, which brought the offset sigma to 0.58 mV. The rows read 5.12% and 5.25%
   at slow, 4.57% and 4.78% at tt and 3.92% and 4.14% at fast. The mirror pole moves down with
   the load's gate area, and the phase margin of the current loop fell from 65 to 51 degrees at
   slow (about 9 degrees from the load and 5 from the pair).

Attempt 3, twice the load and degeneration area
   The load stacks became twenty 24/20 devices and the degeneration resistors 2 um wide, which
   brought the offset sigma to 0.42 mV. A pair of w/l 16 ran out of drain headroom at the fast
   corner (71 mV of offset), so the pair stays at 160/20. The rows read 4.91% and 5.04% at slow,
   with the current loop margin at 51 and the cv loop margin at 50 degrees. The high range stays
   above 5% because the copy part of this draw alone reads 4.95%, so chg_iset would have to add
   less than 0.1% of sigma, which no input stage of sensible area reaches.

Attempt 3 broke the soft start
   In the CI run of the whole tree, the charge, overhead, range and model benches failed at the
   typical corner: the current overshot to 6.9 mA against 5 mA about 30 us after it started and
   rang until about 140 us, so the benches' windows saw it still moving. The stacks of attempt 3
   put about 19 pF of gate on the mirror's diode node; the slew of the soft start nearly starves
   that side, and the diode node then recovers slowly while the output keeps driving the gate.
   The same CI run read the cc_set rows at 4.31% and 4.48% (slow) on the final merged core, 0.6%
   below the earlier runs of attempt 3, whose core predates the last layout changes. On that core
   the first sizes (pair 80/10, stacks of five 6/20) with the level shift of attempt 1 read 4.47%
   and 4.65%, and the sizes of attempt 2 4.31% and 4.49% (slow, 30 samples). Fix: the first sizes
   with the level shift. The current then rises without overshoot to 5.00 mA at 100 us (charge
   bench, tt), the current loop margin is back at 63.8 to 65.0 degrees, and the charge, overhead,
   range and model rows are met at the typical corner.

VDD18 detector
--------------

Capacitor on the detector node
   A 35 fF capacitor on absent, meant to hold it below VIN when EN rises, slowed its rise when
   EN falls. At pull-off the level shifter's high node then stayed up while the gate pull-ups
   lifted GA and GB, and its coupling raised it 0.43 V above VHI (5.93 V on XLNA, stress bench,
   fast). The capacitor was removed; absent is left 88 mV above VIN at release (5.588 V on XLNV),
   which stays open in the pending list.

Charge cycle in the model
-------------------------

Precharge at the slow corner's cc points
   The model bench compares the cc current with VREF at 1.5 V, which raises the cv point out of
   the way but also moves the model's precharge threshold to 3.25 V. At the slow corner the cell
   of the cc points sits at 2.8 V (3.6 V input less 0.8 V), so the model would charge at a fifth
   of the current: 0.098 mA instead of 0.499 mA at the 0.5 mA point (the model on the slow-corner
   parameters of a model bench run). The cc points now keep VREF at 1.2 V where the cell lies
   below 3.4 V, as the other current benches do. With that change a model bench run at the slow
   corner met model_0p5ma at -0.092% and model_10ma at -0.0040% (model against the schematic).

Planted model bugs that no longer applied
   The precharge switch puts VSET in place of VCTL at the current-set input, and HOLD joins the
   unknown-input test, so five planted model bugs (cv at a fixed reference, cv offset dropped,
   offset on a clamped cv, R_SET counted twice, unknown range taken as low) no longer matched the
   model's text and patch refused them. They were made again against the new text with the same
   bug each, and each still fails its own check.

Cell voltage probed through the precharge hysteresis
   The charge run first found each step's cell voltage by bisecting V(BAT) over twice the cc
   current times the cell's 2 ohm on either side. A probe above 2.6 V clears PRE, and the
   hysteresis then keeps it clear, so with the typical-corner parameters precharge ended at a
   cell of 2.564 V instead of just below 2.6 V (tests/model/tb_charge.sv, model). The run now
   first iterates V(BAT) from the last current, which settles at once in precharge and cc and
   moves the cell only as it charges, and bisects only where that does not settle (cv). The run
   checks that precharge ends within 20 mV below the threshold.

Charge-cycle parameters from block runs
   The model took its precharge tap, cell thresholds and termination tap from design values. A
   block run of chg_mon with the bias and the cv divider now gives them at each corner: VSET at
   VCTL 0.2 and 1.0 V with the cell at 2.0 V, slow ramps of the cell through the precharge and
   recharge thresholds, and ramps of the sense voltage through a tenth of VCTL at both ends of
   its range. At the typical corner the run reads a precharge tap of 0.2000, thresholds of 2.609 V
   rising and 2.512 V falling, recharge at 4.097 V with 16 mV of hysteresis, and a termination
   tap of 0.0985 with -48 uV of offset (model bench, schematic). The model_precharge and
   model_term rows compare the model with the mon bench's own deck on the whole charger. At the
   typical corner they read -0.78 % (0.0984 against 0.0992 mA on the low range) and 0.68 %
   (983 against 977 uA on the high range, 47.65 against 47.72 uA on the low range). The delay
   from HOLD to the current cut keeps its design value of 1 us, because no block run measures
   it.

Charge-cycle interface
----------------------

chg_ifc takes EN, VDDOK, VG1 and the comparator flags into the VDD18 domain, each through a
g5v0d10v5 inverter on VDD18 followed by a 1.8 V inverter, and takes HOLD18 up to HOLD in the
VIN domain. chg_link makes CHG = EN and not HOLD, which drives the gate pull-ups, the chg_iset
enable and clamp, and the range path of chg_range. The benches without the logic tie HOLD18 low
through a kit buffer and load every logic input with a kit inverter input.

Threshold of the HOLD18 input too close to 1 V
   The first ratioed input stage (load 0.42/8, input device 0.42/4) tripped at 1.15, 1.12 and
   1.16 V at the tt, ss and ff corners (DC sweep of chg_ifc alone with the kit's MOS corners at
   27, 0 and 85 C and VDD18 of 1.8, 1.62 and 1.98 V), about 0.12 V above the 1 V below which
   HOLD18 must read as 0. An ordinary inverter on VDD18 would trip at half of VDD18, which is
   0.81 V at 1.62 V. The input device is now 0.42/6, and the trip points are 1.24, 1.19 and
   1.29 V in the same sweeps. The load's overdrive follows VDD18 and its threshold tracks the
   input device's, so the trip point moves by only 0.1 V over the corners.

Node name clash in chg_link
   The off-state hold path of the detector ran through an inner node named hold. ngspice does
   not tell case apart, so the new HOLD port would have joined that node, and the hold path's
   resistor would have pulled HOLD towards VB. The inner node is now offleak.

Inner nodes of kit cells in the stress measurement
   The stress measurement dropped every saved name that holds a #, to leave out branch currents.
   The kit's standard cells name their inner nodes with a trailing # (a_27_47# in the buffer that
   ties HOLD18), so the devices on those nodes would have had a terminal missing from the run and
   the measurement would have failed. Only names ending in #branch are dropped now.

HOLD pulled below GND by CHG
   The first CHG gate was a NOR of ENB and HOLD with the HOLD device of the PMOS stack next to
   CHG. The fall of CHG at pull-off coupled through that 8 um device and pulled HOLD to -0.62 V,
   6.02 V gate to bulk on it and 6.01 V on the HOLD driver in chg_ifc, and the rise of CHG at
   release lifted HOLD to 0.47 V (stress bench, fast corner, schematic). chg_link now inverts
   HOLD in a small inverter, makes CHGB as the NAND of EN and that inverse, and CHG as the
   inverse of CHGB. HOLD then stays within 4 mV of GND, and CHGB falls before CHG rises, in the
   order that ENB and EN had for the chg_iset clamp.

Level-down nodes above VDD18
   The g5v0d10v5 first stages on VDD18 took the edges of their VIN-domain gates through their
   gate-drain capacitance. At release resetb rose to 2.167 V, 2.167 V gate to source on the
   1.8 V inverter behind it, and clkb to 2.019 V (stress bench, fast corner). A 20 fF capacitor
   on each first-stage node brought resetb to 2.081 V. The reset stage then took 0.42 um devices
   and 55 fF, since the reset needs no speed, and the worst device of chg_ifc is 2.018 V on
   XRON, with clkb at 1.998 V. A few tens of millivolts of edge overshoot remain, as at the
   1.8 V kit inverters that load the outputs (2.002 V on the load of CLK18).

Range inverter at pull-off with CHG
   With the range path on CHG, rangeb went to -0.22 V at pull-off, 2.204 V on the 1.8 V range
   inverter, and the low node of the level shifter went below GND, 5.73 V on XLPA and XTP (stress
   bench, fast corner). The last CI run, with EN in that place, read 2.035 V at the input cut. A
   weak CHG pull-down (0.5/1) brought the figures to 2.166 V and 5.661 V. This stays open with
   the other rail-level overshoots of the stress bench.

Sense node below GND at the second burst
   In each of the three stress runs above ISNS goes to -0.125 V 0.6 us after the second burst
   releases the charger, which puts 5.625 V gate to bulk on XP2 of chg_iset. The figure did not
   move when the order of CHG and CHGB was changed, and the first burst shows no such dip. The
   cause has not been found; the chg_iset sizes returned to the first pair and load after the
   last CI run, whose stress figure was 5.588 V, so the stress bench on the earlier netlist would
   tell whether it comes with that change. That run was not made.

Hold bench
   The hold bench charges at 10 mA on the high range with the link running and raised HOLD18
   through a kit buffer from 70 to 100 us in its first form (see the next note for its present
   timing). The cell current falls below 1 uA within 0.28 us at
   the typical corner and 0.37 us at the slow corner, and holds at the cv divider's draw (-1.50
   and -0.92 uA). After HOLD18 falls the current rises through the soft start and reaches half
   its value 33.6 us (typical) and 49.5 us (slow) later. 80 us after the hold it lies 0.0001%
   (typical) and -0.85% (slow) from its value before (schematic, core extraction). At the fast
   corner the figures are 0.28 us, -1.84 uA, 26.6 us and -0.0004%.

Hold return read against the soft start's overshoot
   With chg_mon added the hold_return row read -3.51 % at the slow corner, against -0.85 % before
   (hold bench, schematic blocks, extracted core). The current does return, and it is the value
   before the hold that is high. At the slow corner the first soft start overshoots its settled
   level by about 4 % some 62 to 66 us into the run, and the bench takes the value before the
   hold from 65 to 70 us. The wind-up of the cv amplifier at enable (see cv amplifier) started
   the current about 4 us later, which moved the peak into that window. The peak of the return
   itself also rose from 10.35 to 10.57 mA with chg_mon in place. The termination pair's gate on
   ISNS is the likely cause, but no run isolated it. A 500 kohm resistor in front of that gate
   raised the peak to 10.64 mA, because the gate's charge then reached ISNS later, and it was not
   kept. With the recharge pair's body on VIN and the release delay, the bench reads -3.00 %
   (10.41 mA before the hold, 10.11 mA at the end). The same circuit with HOLD18 moved to 130 to
   160 us and the run taken to 240 us reads 10.106 mA before the hold and -0.087 % after it, so
   the return is complete 80 us after the hold. The bench was reading the first start, not the
   return. Fix: HOLD18 now rises at 130 us and falls at 160 us, the run ends at 240 us, and the
   measurement fails when the mean current of the 5 us before the hold differs by more than 0.5 %
   from that of the 5 us before those. At the slow corner the bench then reads 10.106 mA before
   the hold and -0.087 % after it, with the current off in 0.36 us and half back 49.4 us after
   HOLD18 falls (hold bench, schematic blocks, extracted core).

Second operating point at the cv search's lowest level
   In the CI run of commit 0834e52 five of the 180 cv runs (samples 12, 15 and 18 at slow and 18
   and 27 at tt, 4.5 V) gave no figure. The operating point at 4.10 V, which starts from scratch,
   landed on a second solution of the whole charger with the current-set amplifier's output at
   VHI, its tail at 2.33 V instead of 2.65 V and 2.2 uA out of the cell, while every later point
   of the search charged as expected. The old coarse sweep had the same first point, and its
   next point charged. A nodeset of the pass gate at a charging level cured these samples and
   broke eight others, and a sweep from 4.09 V kept the second solution. The measurement now sets
   the lowest point aside when it draws less than 0.1 mA either way and the next point charges at
   more than 1 mA, and it fails on a current that rises above 1 mA again above the crossing. Read
   this way, the five runs give 4.186 to 4.210 V, and the row spans 4.1712 to 4.2213 V over all
   corners. The transient benches start from the off state and pass through the soft start, and
   none has shown this state, but a DC study of chg_iset's bistability has not been made.

Stack midpoints of the cv amplifier at the delayed release
   With the first stage of the cv amplifier held low until about 3 us after EN, the mirror gate
   rose while its output could not follow, and the midpoint of the output-side stack (firstlow)
   ran to 7.8 V, 7.06 V gate to source on XMN4A (stress bench, fast corner, extracted core,
   schematic of the other blocks). It is the fault of the chg_mon stacks above. Both midpoints of
   the cv mirror now carry 35 fF, as in chg_mon. The cv loop margin at the typical corner is
   unchanged at 58.6 degrees (stability bench).

PRE judged in the link-off run of the model bench
   The link-off deck of the model bench first failed whenever PRE read as asserted, like the
   current benches. With EN low the comparators have no bias and the divider foot is open, so
   the output node only follows VIN through its off pull-up, and it lagged the input steps by
   0.56 V. PRE cannot move any current with the link off, so that deck no longer judges it.
