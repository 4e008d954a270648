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
BENCHES = os.path.join(ROOT, "benches")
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

# The precharge threshold scales with VREF and lies at 3.25 V with VREF at 1.5 V, so the cc points
# keep VREF at 1.2 V where the cell sits below 3.4 V (the slow corner), to stay in fast charge.
PRECHARGE_CLEAR_CELL = 3.4

# nominal set point of the typical figure, VCTL 0.2 V on the low range over 200 kohm
NOMINAL_VCTL = 0.2
NOMINAL_RSET = 200e3

# full cell and taper on the high range at 10 mA, with an input that lies above a full cell
# at every corner
CELL_INPUT_MIN = 4.5
FULL_CELL = 4.25
TAPER_CC_CELL = 4.1
TAPER_SPAN = 0.2
TAPER_BISECTIONS = 18
MODEL_BISECTIONS = 24

# soft start: fitted on the high range at three currents, compared on the low range at two
SOFT_FIT = [(10e-3, 1, 2000), (4e-3, 1, 2000), (2e-3, 1, 2000)]
SOFT_COMPARE = [(0.75e-3, 0, 500), (1.5e-3, 0, 500)]
SOFT_START = 1e-6
SOFT_FIRST_STOP = 120e-6
# Share of the rise of a smooth step 3x^2 - 2x^3 that lies between its 10% and 90% points.
SMOOTH_STEP_10_90 = 0.6084

# link-off table: input levels from 0 V to below a 4.2 V cell, and the top of the input range
# charge-cycle block runs: precharge switch at a deep cell, cell ramps through the precharge and
# recharge thresholds, sense ramps through a tenth of VCTL at each end of its range
MON_TAP_LEVELS = (200, 1000)
MON_DEEP_CELL = 2.0
MON_PRE_CELL, MON_PRE_SPAN = 2.8, 0.45
MON_RCH_CELL, MON_RCH_SPAN = 4.16, 0.12
MON_TERM_VCTL = {"low": 0.2, "high": 1.0}
MON_TERM_SPAN = 0.5

# comparisons with the whole charger's own precharge and termination runs (the mon bench), whose
# termination ramps run with VREF at 0.9 V and the cell behind 5 ohm
CYCLE_POINTS = {"low": (0.2, 0), "high": (1.0, 1)}
TERM_VREF = 0.9
TERM_CELL_START = 3.0
TERM_CELL_STOP = 3.3
TERM_BISECTIONS = 24

OFF_CELL = 4.2
OFF_LEVELS = [0.0, 0.35, 0.7, 1.05, 1.4, 1.75, 2.1, 2.45, 2.8, 3.15, 3.5, 3.85, 4.1, 5.5]
OFF_HOLD = 40e-6
DRAIN_LEVELS = [0.0, 2.0, 3.6]
DRAIN_HOLD = 50e-6

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)
FIELD = re.compile(r"\{([a-z][a-z0-9_]*)\}")


class BenchError(Exception):
    pass


def require_finite(what, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=float))):
            raise MeasureError(f"{what}: a value is not finite")


# decks

def fill(text, values):
    """Text with each {name} replaced by values[name]; every name must be given."""
    missing = sorted({name for name in FIELD.findall(text) if name not in values})
    if missing:
        raise BenchError(f"no value for deck field {', '.join(missing)}")
    return FIELD.sub(lambda match: str(values[match.group(1)]), text)


def deck(name, values):
    path = os.path.join(BENCHES, name)
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such deck")
    with open(path) as handle:
        return fill(handle.read(), values)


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
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write(text)
    with open(log, "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output,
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


def staircase(levels, hold, edge=1e-6):
    """PWL pairs that hold each level for hold seconds, with an edge of edge seconds between."""
    pairs = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        pairs += [(index * hold, levels[index - 1]), (index * hold + edge, levels[index])]
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in pairs)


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


def held_levels(time, vin, currents, hold, count):
    """Input level and mean of each current over the last tenth of each of count holds.

    The tenth before must agree within 5 nA and 5%, so the edge's capacitive current has died away."""
    require_finite("held levels", time, vin, *currents.values())
    if count < 2:
        raise MeasureError("fewer than two held levels")
    if time[-1] < count * hold * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1]:g} s, before its {count} holds of {hold:g} s")
    levels = []
    means = {name: [] for name in currents}
    for index in range(count):
        start, stop = (index + 0.9) * hold, min((index + 1) * hold, time[-1])
        inside = (time >= start) & (time <= stop)
        if np.ptp(vin[inside]) > 0.01:
            raise MeasureError(f"the input is not held at the end of level {index + 1}")
        levels.append(measure.window_mean(time, vin, start, stop))
        for name, current in currents.items():
            late = measure.window_mean(time, current, start, stop)
            early = measure.window_mean(time, current, start - 0.1 * hold, start)
            if abs(late - early) > 5e-9 + 0.05 * abs(late):
                raise MeasureError(f"{name} has not settled at level {index + 1}: "
                                   f"{1e9 * early:.2f} then {1e9 * late:.2f} nA")
            means[name].append(late)
    return levels, means


def off_table(levels, cell, input_current, rail_current, cell_current):
    """Link-off drain and input current at each held input level of the block runs.

    The well rail is fed from the cell while the input lies below it and from the input above it."""
    require_finite("link-off table", levels, input_current, rail_current, cell_current)
    if not len(levels) == len(input_current) == len(rail_current) == len(cell_current):
        raise MeasureError("the link-off table's columns differ in length")
    if any(abs(level - cell) < 0.05 for level in levels):
        raise MeasureError(f"an input level lies within 50 mV of the {cell:g} V cell, where the rail's source is open")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("the input levels do not rise from level to level")
    values = {}
    for index, level in enumerate(levels):
        below = level < cell
        values[f"off_vin_v_{index}"] = level
        values[f"off_drain_a_{index}"] = cell_current[index] + (rail_current[index] if below else 0.0)
        values[f"off_iin_a_{index}"] = input_current[index] + (0.0 if below else rail_current[index])
    return values


def soft_start_times(time, current, enable, start, vin):
    """Times of a soft start: EN rising through half of VIN and the current through 10, 50 and 90%
    of its final value, from start; with the rise of a smooth step and its delay after EN."""
    require_finite("soft start", time, current, enable)
    span = time[-1] - start
    if span <= 0:
        raise MeasureError("the run ends before the start")
    final = measure.window_mean(time, current, time[-1] - 0.1 * span, time[-1])
    before = measure.window_mean(time, current, time[-1] - 0.2 * span, time[-1] - 0.1 * span)
    if final <= 0:
        raise MeasureError(f"no charge current at the end of the run ({final:g} A)")
    if abs(final - before) > 0.01 * final:
        raise MeasureError(f"the current has not settled: {before:g} then {final:g} A")
    enabled = crossing(time, enable, 0.5 * vin, "rise", after=start)
    tenth = crossing(time, current, 0.1 * final, "rise", after=enabled)
    half = crossing(time, current, 0.5 * final, "rise", after=enabled)
    most = crossing(time, current, 0.9 * final, "rise", after=enabled)
    rise = (most - tenth) / SMOOTH_STEP_10_90
    return {"enable_s": enabled - start, "half_s": half - start, "rise_s": rise,
            "delay_s": half - enabled - 0.5 * rise, "final_a": final}


def soft_start_fit(points):
    """Fixed part and knee of the soft start from (drive, half time after EN) at three drives.

    The time is t0 + K / min(drive, knee): the two lower drives give t0 and K, the highest the knee."""
    if len(points) != 3:
        raise MeasureError(f"the fit needs three soft starts, not {len(points)}")
    require_finite("soft start fit", [value for point in points for value in point])
    (high, time_high), (middle, time_middle), (low, time_low) = sorted(points, reverse=True)
    if not high > middle > low > 0:
        raise MeasureError("the soft starts need three different positive drives")
    if not time_low > time_middle > 0:
        raise MeasureError(f"the soft start does not lengthen as the drive falls "
                           f"({1e6 * time_middle:.2f} us at {middle:g} V, {1e6 * time_low:.2f} us at {low:g} V)")
    slope = (time_low - time_middle) / (1.0 / low - 1.0 / middle)
    fixed = time_middle - slope / middle
    if not time_high > fixed:
        raise MeasureError(f"the highest drive's time {1e6 * time_high:.2f} us lies below the fixed part "
                           f"{1e6 * fixed:.2f} us")
    knee = slope / (time_high - fixed)
    if not knee > middle:
        raise MeasureError(f"the knee {knee:.3f} V lies below the middle drive {middle:g} V")
    return {"soft_fixed_s": fixed, "soft_knee_v": knee}


def relative_error_pct(model, transistors):
    if transistors == 0 or not math.isfinite(transistors) or not math.isfinite(model):
        raise MeasureError(f"no relative error of {model:g} against {transistors:g}")
    return 100.0 * (model / transistors - 1.0)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    if len(errors) == 0:
        raise MeasureError("no errors to compare")
    if not all(math.isfinite(error) for error in errors):
        raise MeasureError("an error is not finite")
    return max(errors, key=abs)


def bisect_falling(function, low, high, target, steps):
    """x in low..high where a falling function passes target."""
    if not function(low) > target > function(high):
        raise MeasureError(f"the function does not fall through {target:g} between {low:g} and {high:g}")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if function(middle) > target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# charge-cycle figures from block runs of chg_mon and of HOLD in chg_link, for the runs to come

def falling_edges(time, value, level):
    return rising_edges(time, -value, -level)


def hysteresis_thresholds(time, sweep, flag, logic_high):
    """Sweep values at which a flag that is asserted below its threshold asserts and clears,
    over one sweep down and back up."""
    require_finite("hysteresis sweep", time, sweep, flag)
    level = 0.5 * logic_high
    turn = int(np.argmin(sweep))
    if not sweep[0] > sweep[turn] < sweep[-1]:
        raise MeasureError("the sweep does not fall and rise again")
    if flag[0] >= level:
        raise MeasureError("the flag is asserted at the start of the sweep")
    rises, falls = rising_edges(time, flag, level), falling_edges(time, flag, level)
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"the flag rises {len(rises)} and falls {len(falls)} times, not once each")
    if not rises[0] <= time[turn] <= falls[0]:
        raise MeasureError("the flag does not assert on the way down and clear on the way up")
    asserted, cleared = float(np.interp(rises[0], time, sweep)), float(np.interp(falls[0], time, sweep))
    if cleared < asserted:
        raise MeasureError(f"the flag clears at {cleared:.4f}, below where it asserts ({asserted:.4f})")
    return asserted, cleared


def cell_thresholds(vref, pre, rch):
    """Precharge and recharge thresholds from cell sweeps (time, V(BAT), flag, logic high) at vref,
    referred to VREF = CV_VREF as the model takes them."""
    if not vref > 0:
        raise MeasureError(f"VREF must be positive, not {vref:g}")
    scale = CV_VREF / vref
    pre_fall, pre_rise = hysteresis_thresholds(*pre)
    rch_fall, rch_clear = hysteresis_thresholds(*rch)
    return {"pre_rise_v": scale * pre_rise, "pre_fall_v": scale * pre_fall,
            "rch_fall_v": scale * rch_fall, "rch_hysteresis_v": scale * (rch_clear - rch_fall)}


def tap_fit(points):
    """Ratio and offset of a tap over VCTL, from (VCTL, tap voltage) at two or more levels."""
    if len(points) < 2:
        raise MeasureError("a tap needs at least two VCTL levels")
    vctl, value = np.array(points, dtype=float).T
    require_finite("tap", vctl, value)
    if np.ptp(vctl) < 0.1:
        raise MeasureError("the VCTL levels of a tap lie within 0.1 V")
    ratio, offset = np.polyfit(vctl, value, 1)
    return float(ratio), float(offset)


def precharge_tap(points):
    """VSET against VCTL while PRE is asserted."""
    ratio, offset = tap_fit(points)
    if not 0 < ratio < 1:
        raise MeasureError(f"the precharge tap ratio {ratio:.4f} lies outside 0 to 1")
    return {"pre_tap": ratio, "pre_offset_v": offset}


def termination(sweeps):
    """Termination tap from ISNS sweeps (VCTL, time, V(ISNS), TERM, logic high) at two or more VCTL."""
    levels, widths = [], []
    for vctl, time, sense, flag, logic_high in sweeps:
        asserted, cleared = hysteresis_thresholds(time, sense, flag, logic_high)
        levels.append((vctl, asserted))
        widths.append(cleared - asserted)
    ratio, offset = tap_fit(levels)
    if not 0 < ratio < 1:
        raise MeasureError(f"the termination tap ratio {ratio:.4f} lies outside 0 to 1")
    return {"term_tap": ratio, "term_offset_v": offset, "term_hysteresis_v": float(np.mean(widths))}


def hold_off_time(time, hold, current, logic_high, share=0.01):
    """HOLD rising through half its swing to the cell current staying below share of its value then."""
    require_finite("hold step", time, hold, current)
    rise = crossing(time, hold, 0.5 * logic_high, "rise")
    before = float(np.interp(rise, time, current))
    if before <= 0:
        raise MeasureError(f"no charge current when HOLD rises ({before:g} A)")
    above = np.nonzero((time >= rise) & (current > share * before))[0]
    if len(above) == 0:
        raise MeasureError("the current is already off when HOLD rises")
    last = above[-1]
    if last == len(time) - 1:
        raise MeasureError("the current is not off by the end of the run")
    off = crossing(time[last:last + 2], current[last:last + 2], share * before, "fall")
    return {"hold_off_s": off - rise}


# parameter file

PARAMETERS = [
    "rset_ohm", "iset_vctl_low_v", "iset_offset_low_v", "iset_vctl_high_v", "iset_offset_high_v",
    "iset_cv_offset_v", "iset_handover_v",
    "ratio_low", "ratio_high", "copy_error_low", "copy_error_high", "ron_low_ohm", "ron_high_ohm",
    "cv_vref_v", "cv_point_v", "cv_level_v", "cv_gain", "cv_divider_a", "release_s", "pulloff_s",
    "soft_delay_s", "soft_rise_s", "soft_vsel_v", "soft_fixed_s", "soft_knee_v",
    "rev_on_v", "rev_off_v", "vdd18_on_v", "iq_a",
    "pre_tap", "pre_offset_v", "pre_rise_v", "pre_fall_v", "rch_fall_v", "rch_hysteresis_v",
    "term_tap", "term_offset_v", "term_hysteresis_v",
] + [f"off_vin_v_{index}" for index in range(len(OFF_LEVELS))] \
  + [f"off_drain_a_{index}" for index in range(len(OFF_LEVELS))] \
  + [f"off_iin_a_{index}" for index in range(len(OFF_LEVELS))]


# the delay of HOLD has no block run yet and keeps its design value
CYCLE_NOMINAL = {"hold_off_s": 1e-6}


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
        handle.write("# delay of HOLD: design value, no block run yet\n")
        for name, value in CYCLE_NOMINAL.items():
            handle.write(f"{name} {value:.9e}\n")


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


def run_model(image, parameters, pins, log, names=("ibat_a",)):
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
    for name in names:
        if name not in figures or not math.isfinite(figures[name]):
            raise BenchError(f"model run printed no finite {name}, see {log}")
    return figures[names[0]] if len(names) == 1 else [figures[name] for name in names]


# bench

def offset_at(values, vctl):
    """The current-set input's offset at vctl, as the model interpolates it."""
    low, high = values["iset_vctl_low_v"], values["iset_vctl_high_v"]
    share = min(max((vctl - low) / (high - low), 0.0), 1.0)
    return values["iset_offset_low_v"] + share * (values["iset_offset_high_v"] - values["iset_offset_low_v"])


def cc_vref(cell):
    """VREF of the cc points: raised where the cell lies above the raised precharge threshold."""
    return VREF_CC if cell > PRECHARGE_CLEAR_CELL else CV_VREF


def soft_run(folder, name, settings, current, range_level, ratio, rset, stop):
    vctl = current * rset / ratio
    text = deck("model_soft.sp", dict(
        settings, current_ma=f"{1e3 * current:g}", range_level=range_level * settings["vdd18"],
        vctl=f"{vctl:.9g}", vref=settings["vref_cc"], cell=settings["cc_bat"], start=SOFT_START,
        start_edge=SOFT_START + 2e-9, stop=f"{stop:.6g}", table=f"{name}.dat"))
    run_deck(folder, name, text, [])
    table = read_table(os.path.join(folder, f"{name}.dat"))
    times = soft_start_times(column(table, "time_s"), column(table, "ibat_a"), column(table, "en_v"),
                             SOFT_START, settings["vdd"])
    return vctl, times


def soft_stop(first_half, drive):
    """Run length for a soft start at drive, from the first run's half time at about 1 V."""
    return SOFT_START + 2.0 * first_half * max(1.0, 0.6 / drive + 0.4)


def cycle_blocks(folder, settings):
    """Precharge tap, cell thresholds and termination tap from block runs of chg_mon, with the
    cv divider's taps and the bias."""
    vdd = settings["vdd"]
    terms = {}
    for side, vctl in MON_TERM_VCTL.items():
        tenth = 0.1 * vctl
        terms[f"term_{side}_vctl"] = vctl
        terms[f"term_{side}_start"] = f"{(1 + MON_TERM_SPAN) * tenth:.6g}"
        terms[f"term_{side}_span"] = f"{2 * MON_TERM_SPAN * tenth:.6g}"
    names = [f"vset_at_{level}" for level in MON_TAP_LEVELS] + [f"pre_at_{level}" for level in MON_TAP_LEVELS]
    taps = run_deck(folder, "blocks_mon", deck("model_mon.sp", dict(
        settings, **terms, tap_levels=" ".join(str(level) for level in MON_TAP_LEVELS),
        deep_cell=MON_DEEP_CELL, pre_cell=MON_PRE_CELL, pre_span=MON_PRE_SPAN, rch_cell=MON_RCH_CELL,
        rch_span=MON_RCH_SPAN)), names)
    for level in MON_TAP_LEVELS:
        if taps[f"pre_at_{level}"] < 0.5 * vdd:
            raise MeasureError(f"PRE is not asserted with the cell at {MON_DEEP_CELL} V and VCTL {level} mV")
    values = precharge_tap([(1e-3 * level, taps[f"vset_at_{level}"]) for level in MON_TAP_LEVELS])

    def sweep(name, sweep_name):
        table = read_table(os.path.join(folder, name))
        return column(table, "time_s"), column(table, sweep_name), column(table, "flag_v"), vdd

    values.update(cell_thresholds(CV_VREF, sweep("block_pre.dat", "cell_v"), sweep("block_rch.dat", "cell_v")))
    values.update(termination([(vctl,) + sweep(f"block_term_{side}.dat", "sense_v")
                               for side, vctl in MON_TERM_VCTL.items()]))
    return values


def characterise(folder, header, netlist, vdd, vdd18):
    settings = {
        "header": header, "netlist": netlist, "root": ROOT, "vdd": vdd, "vdd18": vdd18,
        "cc_bat": vdd - HEADROOM, "vref_cc": cc_vref(vdd - HEADROOM), "cv_vref": CV_VREF, "cv_level": CV_LEVEL,
        "nominal_vctl": NOMINAL_VCTL, "ron_bat": vdd - 0.1,
        "gate_start": vdd - 1.5, "gate_low": vdd - 2.5, "gate_high": vdd - 0.6,
        "low_current": POINTS["low"][0], "low_ratio": POINTS["low"][2],
        "high_current": POINTS["high"][0], "high_ratio": POINTS["high"][2],
    }
    levels = sorted({round(1e3 * level) for level in (CV_LEVEL,) + CV_SPAN})
    settings["cv_levels"] = " ".join(str(level) for level in levels)
    dc = run_deck(folder, "blocks_dc", deck("model_blocks.sp", settings), [
        "rset_low_ohm", "rset_high_ohm", "iset_vctl_low_v", "iset_offset_low_v", "iset_vctl_high_v",
        "iset_offset_high_v", "iset_bias_supply_a", "iset_cv_offset_v", "iset_handover_v", "cv_supply_a",
        "ron_low_ohm", "ron_high_ohm", "cv_divider_a", "cv_high_v", "core_sense_low_a", "core_pass_low_a",
        "core_sense_high_a", "core_pass_high_a", "core_quiescent_high_a"]
        + [f"cv_bat_uv_at_{level}" for level in levels])

    # the well ramps run at 5 mV/us through a cell of 3.3 V, below the input of every corner
    well_bat = 3.3
    run_deck(folder, "blocks_tran", deck("model_blocks_tran.sp", dict(
        settings, well_bat=well_bat, well_above=well_bat + 0.15, well_below=well_bat - 0.15,
        range_top="40u", stop="132u", table="blocks.dat")), [])

    rails = [max(level, OFF_CELL) for level in OFF_LEVELS]
    run_deck(folder, "blocks_off", deck("model_off.sp", dict(
        settings, cell=OFF_CELL, hold_us=f"{1e6 * OFF_HOLD:g}", input_steps=staircase(OFF_LEVELS, OFF_HOLD),
        rail_steps=staircase(rails, OFF_HOLD), stop=f"{len(OFF_LEVELS) * OFF_HOLD:.6g}",
        table="off.dat")), [])

    values = {}
    rset = dc["rset_low_ohm"]
    values["rset_ohm"] = rset
    for name in ("iset_vctl_low_v", "iset_offset_low_v", "iset_vctl_high_v", "iset_offset_high_v",
                 "iset_cv_offset_v", "iset_handover_v", "ron_low_ohm", "ron_high_ohm", "cv_divider_a"):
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

    off = read_table(os.path.join(folder, "off.dat"))
    held, means = held_levels(column(off, "time_s"), column(off, "vin_v"), {
        "input": column(off, "input_a"), "rail": column(off, "rail_a"), "cell": column(off, "cell_a")},
        OFF_HOLD, len(OFF_LEVELS))
    values.update(off_table(held, OFF_CELL, means["input"], means["rail"], means["cell"]))

    values.update(cycle_blocks(folder, settings))

    # soft start from whole-charger transients on the high range
    figures = {}
    fit = []
    first_half = None
    for current, range_level, ratio in SOFT_FIT:
        drive_guess = current * rset / ratio
        stop = SOFT_START + SOFT_FIRST_STOP if first_half is None else soft_stop(first_half, drive_guess)
        name = f"soft_fit_{1e3 * current:g}ma".replace(".", "p")
        vctl, times = soft_run(folder, name, settings, current, range_level, ratio, rset, stop)
        if first_half is None:
            first_half = times["half_s"]
            reference = (vctl + offset_at(values, vctl), times)
        fit.append((vctl + offset_at(values, vctl), times["half_s"] - times["enable_s"]))
        figures[f"soft_fit_{1e3 * current:g}ma_half_us".replace(".", "p")] = 1e6 * times["half_s"]
    drive, times = reference
    values["soft_delay_s"] = times["delay_s"]
    values["soft_rise_s"] = times["rise_s"]
    values["soft_vsel_v"] = drive
    values.update(soft_start_fit(fit))
    return values, settings, figures, first_half


def mon_deck(settings):
    """The mon bench's own deck on the run's models and netlist."""
    path = os.path.join(BENCHES, "mon.sp")
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such deck")
    with open(path) as handle:
        title, *lines = handle.read().splitlines()
    body = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            line = f'.include "{os.path.join(ROOT, words[1])}"'
        body.append(line)
    return "\n".join([title, f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"'] + body) + "\n"


def term_threshold(probe, low, high, steps):
    """Current at the cell level where TERM first asserts between low (clear) and high (asserted),
    by bisection; probe(bat) gives (asserted, current) for a cell moved there from cc."""
    if probe(low)[0]:
        raise MeasureError(f"TERM is already asserted at {low:.4g} V")
    if not probe(high)[0]:
        raise MeasureError(f"TERM is not asserted at {high:.4g} V")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if probe(middle)[0]:
            high = middle
        else:
            low = middle
    return probe(high)[1]


def compare_cycle(folder, settings, image, parameters, log):
    """Precharge current and termination threshold, model against the whole charger."""
    names = [f"precharge_{side}_{name}" for side in CYCLE_POINTS for name in ("ma", "pre_v")]
    charger = run_deck(folder, "charger_mon", mon_deck(settings), names)
    thresholds = measure.mon(folder)
    figures, precharge_errors, term_errors = {}, [], []
    for side, (vctl, range_level) in CYCLE_POINTS.items():
        if charger[f"precharge_{side}_pre_v"] < 0.5 * settings["vdd"]:
            raise MeasureError(f"PRE is not asserted in the whole charger's {side} precharge point")
        pins = {"vin": settings["vdd"], "bat": MON_DEEP_CELL, "vctl": vctl, "vref": CV_VREF,
                "vdd18": settings["vdd18"], "range": range_level}
        model, pre = run_model(image, parameters, pins, log, names=("ibat_a", "pre"))
        if pre != 1:
            raise BenchError(f"the model's PRE is not asserted at its {side} precharge point")
        transistors = 1e-3 * charger[f"precharge_{side}_ma"]
        precharge_errors.append(relative_error_pct(model, transistors))
        figures[f"precharge_{side}_model_ma"] = 1e3 * model
        figures[f"precharge_{side}_transistors_ma"] = 1e3 * transistors

        # the cell starts in cc, which clears TERM, and each probe moves it towards the cv point
        start = dict(pins, bat=TERM_CELL_START, vref=TERM_VREF)
        first, term = run_model(image, parameters, start, log, names=("ibat_a", "term"))
        if term != 0 or first <= 0:
            raise BenchError(f"the model's {side} termination probe does not start in cc with TERM clear")

        def probe(bat):
            current, flag = run_model(image, parameters, dict(start, probe_bat=bat), log,
                                      names=("probe_ibat_a", "probe_term"))
            return flag == 1, current

        model = term_threshold(probe, TERM_CELL_START, TERM_CELL_STOP, TERM_BISECTIONS)
        transistors = 1e-6 * thresholds[f"term_{side}_ua"]
        term_errors.append(relative_error_pct(model, transistors))
        figures[f"term_{side}_model_ua"] = 1e6 * model
        figures[f"term_{side}_transistors_ua"] = 1e6 * transistors
    figures["precharge_error_pct"] = worst(precharge_errors)
    figures["term_error_pct"] = worst(term_errors)
    return figures


def compare(folder, settings, values, image, parameters, first_half):
    figures = {}
    log = os.path.join(folder, "model_point.log")
    rset = values["rset_ohm"]

    # cc points
    for side, (current, range_level, ratio) in POINTS.items():
        vctl = current * rset / ratio
        charger = run_deck(folder, f"charger_{side}", deck("model_charger.sp", dict(
            settings, current_ma=f"{1e3 * current:g}", range_level=range_level * settings["vdd18"],
            vctl=f"{vctl:.9g}", headroom=HEADROOM)),
            ["ibat_a", "vin_v", "bat_v", "vctl_v", "vref_v", "vdd18_v", "rset_ohm"])
        pins = {"vin": charger["vin_v"], "bat": charger["bat_v"], "vctl": charger["vctl_v"],
                "vref": charger["vref_v"], "vdd18": charger["vdd18_v"], "range": range_level}
        model = run_model(image, parameters, pins, log)
        transistors = charger["ibat_a"]
        if transistors <= 0:
            raise BenchError(f"the whole charger gives no charge current at the {side} point")
        figure = FIGURES[side]
        figures[f"cc_error_{figure}_pct"] = relative_error_pct(model, transistors)
        figures[f"model_{figure}_ma"] = 1e3 * model
        figures[f"transistors_{figure}_ma"] = 1e3 * transistors
        figures[f"vctl_{figure}_v"] = vctl
        if side == "low":
            nominal = dict(pins, vctl=NOMINAL_VCTL)
            ideal = ratio * NOMINAL_VCTL / NOMINAL_RSET
            figures["cc_typical_error_pct"] = 100.0 * (run_model(image, parameters, nominal, log) / ideal - 1.0)

    # full cell and taper on the high range at 10 mA
    current, range_level, ratio = POINTS["high"]
    cell = run_deck(folder, "charger_cell", deck("model_cell.sp", dict(
        settings, vin=max(settings["vdd"], CELL_INPUT_MIN), vctl=f"{current * rset / ratio:.9g}",
        vref=CV_VREF, full_cell=FULL_CELL, cc_cell=TAPER_CC_CELL, taper_span_uv=round(1e6 * TAPER_SPAN),
        bisections=TAPER_BISECTIONS)),
        ["full_ibat_a", "full_bat_v", "vin_v", "vctl_v", "vref_v", "vdd18_v", "cc_ibat_a", "cc_bat_v",
         "taper_ibat_a", "taper_bat_v"])
    pins = {"vin": cell["vin_v"], "vctl": cell["vctl_v"], "vref": cell["vref_v"], "vdd18": cell["vdd18_v"],
            "range": range_level}
    model_full = run_model(image, parameters, dict(pins, bat=cell["full_bat_v"]), log)
    figures["full_cell_error_ua"] = 1e6 * (model_full - cell["full_ibat_a"])
    figures["full_cell_model_ua"] = 1e6 * model_full
    figures["full_cell_transistors_ua"] = 1e6 * cell["full_ibat_a"]

    model_cc = run_model(image, parameters, dict(pins, bat=cell["cc_bat_v"]), log)
    if model_cc <= 0 or cell["cc_ibat_a"] <= 0:
        raise BenchError("no cc current below the cv point")
    model_taper = bisect_falling(lambda bat: run_model(image, parameters, dict(pins, bat=bat), log),
                                 cell["cc_bat_v"], cell["full_bat_v"], 0.5 * model_cc, MODEL_BISECTIONS)
    figures["taper_half_error_mv"] = 1e3 * (model_taper - cell["taper_bat_v"])
    figures["taper_half_model_v"] = model_taper
    figures["taper_half_transistors_v"] = cell["taper_bat_v"]

    # soft start on the low range, at drives that the fit does not use
    errors = []
    for current, range_level, ratio in SOFT_COMPARE:
        drive = current * rset / ratio
        name = f"soft_{1e3 * current:g}ma".replace(".", "p")
        vctl, times = soft_run(folder, name, settings, current, range_level, ratio, rset,
                               soft_stop(first_half, drive))
        model_current, model_half = run_model(image, parameters, {
            "vin": settings["vdd"], "bat": settings["cc_bat"], "vctl": vctl, "vref": settings["vref_cc"],
            "vdd18": settings["vdd18"], "range": range_level}, log, names=("ibat_a", "half_time_s"))
        error = relative_error_pct(model_half, times["half_s"])
        errors.append(error)
        figures[f"{name}_half_model_us"] = 1e6 * model_half
        figures[f"{name}_half_transistors_us"] = 1e6 * times["half_s"]
    figures["soft_start_error_pct"] = worst(errors)

    figures.update(compare_cycle(folder, settings, image, parameters, log))

    # link-off drain at steady inputs part-way up
    drain = run_deck(folder, "charger_drain", deck("model_drain.sp", dict(
        settings, cell=OFF_CELL, hold_us=f"{1e6 * DRAIN_HOLD:g}", input_steps=staircase(DRAIN_LEVELS, DRAIN_HOLD),
        stop=f"{len(DRAIN_LEVELS) * DRAIN_HOLD:.6g}", table="drain.dat")), [])
    table = read_table(os.path.join(folder, "drain.dat"))
    held, means = held_levels(column(table, "time_s"), column(table, "vin_v"),
                              {"drain": column(table, "drain_a")}, DRAIN_HOLD, len(DRAIN_LEVELS))
    bat = float(np.mean(column(table, "bat_v")))
    errors = []
    for level, transistors in zip(held, means["drain"]):
        model = -run_model(image, parameters, {"vin": level, "bat": bat, "vctl": 1.0, "vref": CV_VREF,
                                               "vdd18": settings["vdd18"], "range": 0, "link": 0}, log)
        errors.append(relative_error_pct(model, transistors))
        label = f"{level:.1f}".replace(".", "p")
        figures[f"drain_vin_{label}_model_na"] = 1e9 * model
        figures[f"drain_vin_{label}_transistors_na"] = 1e9 * transistors
    figures["drain_error_pct"] = worst(errors)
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
        values, settings, fit_figures, first_half = characterise(folder, header, netlist, vdd, vdd18)
        parameters = os.path.join(folder, "chg_model.params")
        write_parameters(parameters, values, corner)
        image = compile_model(folder)
        figures = compare(folder, settings, values, image, parameters, first_half)
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in PARAMETERS:
        print(f"param_{name} = {values[name]:.6g}")
    for name, value in list(fit_figures.items()) + list(figures.items()):
        print(f"{name} = {value:.6g}")
    print(f"rset_kohm = {1e-3 * values['rset_ohm']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
