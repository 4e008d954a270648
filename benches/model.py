#!/usr/bin/env python3
"""Model bench: block runs at one corner, the model's parameter file, and the model against the whole charger."""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from measure import MeasureError, column, crossing, read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["model/chg_model.sv", "benches/model_point.sv"]

# comparison points: current, RANGE, design ratio
POINTS = {"low": (0.5e-3, 0, 500), "high": (10e-3, 1, 2000)}
FIGURES = {"low": "0p5ma", "high": "10ma"}

# the copy rows' conditions: 0.8 V headroom at the pins, cv point raised to 5.25 V
HEADROOM = 0.8
VREF_CC = 1.5
CV_VREF = 1.2
CV_LEVEL = 0.6
CV_SPAN = (0.3, 0.9)

# nominal set point of the typical figure, VCTL 0.2 V on the low range over 200 kohm
NOMINAL_VCTL = 0.2
NOMINAL_RSET = 200e3

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

DC_DECK = """\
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
XBIAS vin_bias en ibeq ibcc ibcv vleak 0 chg_bias

* current-set amplifier closed through a device of the sense unit's size
VCTL vctl 0 {nominal_vctl}
VCVL vcvl 0 {vdd}
XISET vin_iset vhi_iset isns vctl vcvl ga ibcc en enb 0 chg_iset
XFIX isns ga vin_fix vin_fix sky130_fd_pr__pfet_g5v0d10v5 w=3.5 l=7 m=1 mult=1 ad=1.75 as=1.75 pd=8 ps=8

* cv amplifier on a battery source
VCVBAT cvbat 0 {cc_bat}
VCVREF cvref 0 {vref_cc}
XCV vin_cv cvbat cvref cvout ibcv en 0 chg_cv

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
XBIASH vin en ibeqh ibcch ibcvh vleakh 0 chg_bias
XCOREH vin_coreh bath vhi_coreh gah gah snsh ibeqh 0 chg_core
XLCC ibcch ibcch 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XLCV ibcvh ibcvh 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5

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
let found = v(isns)
set sense_high = $&found
let found = i(VABIAS) + i(VAISET) + i(VAISETH)
echo "iset_bias_supply_a = $&found"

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
"""

TRAN_DECK = """\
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
XBIAS vin_bias en ibeq ibcc ibcv vleak 0 chg_bias
XLINK vin_link vin_link vg1 vleak rev en enb ga gb 0 chg_link
XLEQ ibeq ibeq 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XLCC ibcc ibcc 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
XLCV ibcv ibcv 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1 mult=1 ad=1 as=1 pd=5 ps=5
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
* EN starts low, so the level shifter starts from its reset state
VREN ren 0 PWL(0 0 0.5u 0 1u {vdd})
VRHI rhi 0 {vdd}
VRGA rga 0 1.0
XRANGE r18 rrange ren rga rgb rhi 0 chg_range
CRGB rgb 0 1p

* cell side of every block with the input at 0 V, each from its own 4.2 V source
VDCORE dcore 0 4.2
VDCOREH dcoreh 0 4.2
VDGA dga 0 4.2
VDGB dgb 0 4.2
XCORED 0 dcore dcoreh dga dgb 0 0 0 chg_core
VDWELL dwell 0 4.2
XWELLD 0 dwell dwellhi dwellrev 0 chg_well
CDWELL dwellhi 0 20p
VDLINK dlink 0 4.2
XLINKD 0 dlink 0 0 0 dlinken dlinkenb dga dgb 0 chg_link
VDRANGE drange 0 4.2
XRANGED 0 0 0 dga dgb drange 0 chg_range
VDISET diset 0 4.2
XISETD 0 diset 0 0 0 dga 0 0 0 0 chg_iset
VDCV dcv 0 4.2
XCVD 0 dcv 0 dcvout 0 0 0 chg_cv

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
let drain = -(i(VDCORE) + i(VDCOREH) + i(VDGA) + i(VDGB) + i(VDWELL) + i(VDLINK) + i(VDRANGE) + i(VDISET) + i(VDCV))
wrdata blocks.dat time_s vg1_v en_v link_supply well_vin well_bat well_rev well_hi well_supply vdd18_v gb_v drain
.endc
.end
"""

CHARGER_DECK = """\
model comparison, whole charger at {current_ma} mA
.include "{header}"
.include "{netlist}"
.include "{root}/spice/chg_top.spice"

VVIN vin 0 {vdd}
VD18 vdd18 0 {vdd18}
VRANGE rangesrc 0 {range_level}
RRANGE rangesrc range 1k
VCTL ctlsrc 0 {vctl}
RCTL ctlsrc vctl 10k
VREF refsrc 0 {vref_cc}
RREF refsrc vref 10k
RG1 vg1 0 1k
VBATT cellnode 0 {cc_bat}
RCELL bat cellnode 1
XTOP vin bat 0 vdd18 range vctl vref vg1 chg_top

* the detector has no DC on-state, so vb is held at 0 V as running pulses would keep it
VHOLD xtop.xlink.vb 0 0

.control
set num_threads=1
op
* the source behind the cell's 1 ohm is moved so the pins see the headroom exactly
repeat 3
  let found = v(vin) - {headroom} - i(VBATT)*1
  alter VBATT dc = $&found
  op
end
let found = i(VBATT)
echo "ibat_a = $&found"
let found = v(vin)
echo "vin_v = $&found"
let found = v(bat)
echo "bat_v = $&found"
let found = v(vctl)
echo "vctl_v = $&found"
let found = v(vref)
echo "vref_v = $&found"
let found = v(vdd18)
echo "vdd18_v = $&found"
let found = v(xtop.isns)/@r.xtop.xiset.xrset.rbody[i]
echo "rset_ohm = $&found"
.endc
.end
"""

FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


# figures printed by a deck

def read_figures(path, names):
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no log")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in names:
                if match.group(1) in figures:
                    raise BenchError(f"{path}: {match.group(1)} printed twice")
                value = float(match.group(2))
                if not math.isfinite(value):
                    raise BenchError(f"{path}: {match.group(1)} = {match.group(2)}")
                figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}")
    return figures


def run_deck(folder, name, text, names):
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed") from None
    if result.returncode != 0:
        raise BenchError(f"ngspice {name}: exit {result.returncode}, see {log}")
    with open(log) as handle:
        for line in handle:
            if re.match(r"^\s*(error|fatal)\b", line, re.IGNORECASE) or "no such vector" in line.lower():
                raise BenchError(f"ngspice {name}: {line.strip()}")
    return read_figures(log, names)


# block figures from the tables

def copy_error(passed, sense, ratio):
    """Ibat/(ratio x Isense) - 1 of a core run."""
    if sense <= 0 or passed <= 0:
        raise MeasureError(f"core currents must be positive (pass {passed:g} A, sense {sense:g} A)")
    return passed / (ratio * sense) - 1.0


def cv_fit(crossings, level, span):
    """cv point at level and the gain over span, from V(BAT) at each VCVL level (mV keys)."""
    try:
        point = crossings[round(1e3 * level)]
        low = crossings[round(1e3 * span[1])]
        high = crossings[round(1e3 * span[0])]
    except KeyError as missing:
        raise MeasureError(f"no cv crossing at {missing} mV") from None
    if not low < point < high:
        raise MeasureError("cv output does not fall steadily with V(BAT)")
    return {"cv_point_v": point, "cv_gain": (span[1] - span[0]) / (high - low)}


def rising_edges(time, value, level):
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    before, now = value[index - 1] - level, value[index] - level
    return time[index - 1] + before / (before - now) * (time[index] - time[index - 1])


def link_delays(time, pulses, enable, vin):
    """First rising pulse edge to EN rising through half of VIN, and last rising edge to EN falling."""
    level = 0.5 * vin
    edges = rising_edges(time, pulses, level)
    if len(edges) == 0:
        raise MeasureError("no rising pulse edge")
    on = crossing(time, enable, level, "rise", after=edges[0])
    off = crossing(time, enable, level, "fall", after=edges[-1])
    return {"release_s": on - edges[0], "pulloff_s": off - edges[-1]}


def rev_thresholds(time, vin, bat, rev, vhi):
    """VIN - BAT where REV asserts on the falling input and clears on the rising one."""
    level = 0.5 * vhi
    on = crossing(time, rev - level, 0.0, "rise")
    off = crossing(time, rev - level, 0.0, "fall", after=on)
    rev_on = float(np.interp(on, time, vin - bat))
    rev_off = float(np.interp(off, time, vin - bat))
    if not rev_off > rev_on:
        raise MeasureError(f"REV clears at {rev_off:.4f} V, not above where it asserts ({rev_on:.4f} V)")
    return {"rev_on_v": rev_on, "rev_off_v": rev_off}


def range_threshold(time, vdd18, gb, vhi, ga):
    """VDD18 at which GB leaves VHI for GA as the logic supply rises with RANGE high."""
    moment = crossing(time, gb, 0.5 * (vhi + ga), "fall")
    return {"vdd18_on_v": float(np.interp(moment, time, vdd18))}


def end_mean(time, value, width):
    return measure.window_mean(time, value, time[-1] - width, time[-1])


# parameter file

PARAMETERS = [
    "rset_ohm", "iset_vctl_low_v", "iset_offset_low_v", "iset_vctl_high_v", "iset_offset_high_v",
    "ratio_low", "ratio_high", "copy_error_low", "copy_error_high", "ron_low_ohm", "ron_high_ohm",
    "cv_vref_v", "cv_point_v", "cv_level_v", "cv_gain", "cv_divider_a", "release_s", "pulloff_s",
    "rev_on_v", "rev_off_v", "vdd18_on_v", "iq_a", "iin_off_a", "drain_a",
]


def write_parameters(path, values, corner):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"no block figure for {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# generated by benches/model.py from block runs at the {corner} corner\n")
        for name in PARAMETERS:
            if not math.isfinite(values[name]):
                raise BenchError(f"{name} is {values[name]}")
            handle.write(f"{name} {values[name]:.9e}\n")


# the model in Icarus

def compile_model(folder):
    image = os.path.join(folder, "model_point.vvp")
    command = ["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, path) for path in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed")
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip() or result.stdout.strip()}")
    return image


def run_model(image, parameters, pins, log):
    command = ["vvp", "-n", image, f"+chg_params={parameters}"]
    command += [f"+{name}={value:.9g}" for name, value in pins.items()]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("vvp is not installed")
    with open(log, "a") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run failed, see {log}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "ibat_a" not in figures or not math.isfinite(figures["ibat_a"]):
        raise BenchError(f"model run printed no finite ibat_a, see {log}")
    return figures["ibat_a"]


# bench

def characterise(folder, header, netlist, vdd, vdd18):
    settings = {
        "header": header, "netlist": netlist, "vdd": vdd, "vdd18": vdd18,
        "cc_bat": vdd - HEADROOM, "vref_cc": VREF_CC, "cv_vref": CV_VREF,
        "nominal_vctl": NOMINAL_VCTL, "ron_bat": vdd - 0.1,
        "gate_start": vdd - 1.5, "gate_low": vdd - 2.5, "gate_high": vdd - 0.6,
        "low_current": POINTS["low"][0], "low_ratio": POINTS["low"][2],
        "high_current": POINTS["high"][0], "high_ratio": POINTS["high"][2],
    }
    levels = sorted({round(1e3 * level) for level in (CV_LEVEL,) + CV_SPAN})
    settings["cv_levels"] = " ".join(str(level) for level in levels)
    dc = run_deck(folder, "blocks_dc", DC_DECK.format(**settings), [
        "rset_low_ohm", "rset_high_ohm", "iset_vctl_low_v", "iset_offset_low_v", "iset_vctl_high_v",
        "iset_offset_high_v", "iset_bias_supply_a", "cv_supply_a", "ron_low_ohm", "ron_high_ohm",
        "cv_divider_a", "cv_high_v", "core_sense_low_a", "core_pass_low_a", "core_sense_high_a",
        "core_pass_high_a", "core_quiescent_high_a"] + [f"cv_bat_uv_at_{level}" for level in levels])

    # the well ramps run at 5 mV/us through a cell of 3.3 V, below the input of every corner
    well_bat = 3.3
    tran_settings = dict(settings, well_bat=well_bat, well_above=well_bat + 0.15,
                         well_below=well_bat - 0.15, range_top="40u", stop="132u")
    run_deck(folder, "blocks_tran", TRAN_DECK.format(**tran_settings), [])

    values = {}
    rset = dc["rset_low_ohm"]
    values["rset_ohm"] = rset
    for name in ("iset_vctl_low_v", "iset_offset_low_v", "iset_vctl_high_v", "iset_offset_high_v",
                 "ron_low_ohm", "ron_high_ohm", "cv_divider_a"):
        values[name] = dc[name]
    values["ratio_low"], values["ratio_high"] = POINTS["low"][2], POINTS["high"][2]

    for side in ("low", "high"):
        values[f"copy_error_{side}"] = copy_error(dc[f"core_pass_{side}_a"], dc[f"core_sense_{side}_a"],
                                                  POINTS[side][2])
    values.update(cv_fit({level: 4.0 + 1e-6 * dc[f"cv_bat_uv_at_{level}"] for level in levels},
                         CV_LEVEL, CV_SPAN))
    values["cv_vref_v"] = CV_VREF
    values["cv_level_v"] = CV_LEVEL

    blocks = read_table(os.path.join(folder, "blocks.dat"))
    time = column(blocks, "time_s")
    values.update(link_delays(time, column(blocks, "vg1_v"), column(blocks, "en_v"), vdd))
    values.update(rev_thresholds(time, column(blocks, "well_vin"), column(blocks, "well_bat"),
                                 column(blocks, "well_rev"), float(column(blocks, "well_hi")[0])))
    values.update(range_threshold(time, column(blocks, "vdd18_v"), column(blocks, "gb_v"), vdd, 1.0))

    # input current while on: bias and current-set amplifier, cv amplifier, core less its pass and
    # sense currents, detector while the pulses run, well comparator at the corner's input
    link_supply = column(blocks, "link_supply")
    running = measure.window_mean(time, link_supply, 8e-6, 10e-6)
    well_supply = measure.window_mean(time, column(blocks, "well_supply"), 0.5e-6, 2e-6)
    values["iq_a"] = (dc["iset_bias_supply_a"] + dc["cv_supply_a"] + dc["core_quiescent_high_a"]
                      + running + well_supply)
    values["iin_off_a"] = end_mean(time, link_supply, 5e-6) + well_supply
    values["drain_a"] = end_mean(time, column(blocks, "drain"), 5e-6)
    return values, settings


def compare(folder, settings, values, image, parameters):
    figures = {}
    log = os.path.join(folder, "model_point.log")
    for side, (current, range_level, ratio) in POINTS.items():
        vctl = current * values["rset_ohm"] / ratio
        charger = run_deck(folder, f"charger_{side}", CHARGER_DECK.format(
            root=ROOT, current_ma=f"{1e3 * current:g}", range_level=range_level * settings["vdd18"],
            vctl=f"{vctl:.9g}", headroom=HEADROOM, **settings),
            ["ibat_a", "vin_v", "bat_v", "vctl_v", "vref_v", "vdd18_v", "rset_ohm"])
        pins = {"vin": charger["vin_v"], "bat": charger["bat_v"], "vctl": charger["vctl_v"],
                "vref": charger["vref_v"], "vdd18": charger["vdd18_v"], "range": range_level}
        model = run_model(image, parameters, pins, log)
        transistors = charger["ibat_a"]
        if transistors <= 0:
            raise BenchError(f"the whole charger gives no charge current at the {side} point")
        figure = FIGURES[side]
        figures[f"cc_error_{figure}_pct"] = 100.0 * (model / transistors - 1.0)
        figures[f"model_{figure}_ma"] = 1e3 * model
        figures[f"transistors_{figure}_ma"] = 1e3 * transistors
        figures[f"vctl_{figure}_v"] = vctl
        if side == "low":
            nominal = dict(pins, vctl=NOMINAL_VCTL)
            ideal = ratio * NOMINAL_VCTL / NOMINAL_RSET
            figures["cc_typical_error_pct"] = 100.0 * (run_model(image, parameters, nominal, log) / ideal - 1.0)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdd18 = float(os.environ["SIGNOFF_VDD18"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        print(f"model: the run's settings are incomplete ({error})", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        values, settings = characterise(folder, header, netlist, vdd, vdd18)
        parameters = os.path.join(folder, "chg_model.params")
        write_parameters(parameters, values, corner)
        image = compile_model(folder)
        figures = compare(folder, settings, values, image, parameters)
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in PARAMETERS:
        print(f"param_{name} = {values[name]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"rset_kohm = {1e-3 * values['rset_ohm']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
