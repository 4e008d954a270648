#!/usr/bin/env python3
"""Figures of the charger benches from the tables that the decks write with wrdata."""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# tables

def read_table(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column '{name}' (have {', '.join(table)})")
    return table[name]


# waveforms

def crossing(time, value, level, direction, after=None):
    """First time after 'after' at which value crosses level, rising or falling, interpolated."""
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction must be rise or fall, not {direction}")
    start = 0 if after is None else int(np.searchsorted(time, after))
    for index in range(max(start, 1), len(time)):
        before, now = value[index - 1] - level, value[index] - level
        if direction == "rise" and before < 0 <= now or direction == "fall" and before > 0 >= now:
            share = before / (before - now)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError(f"no {direction} through {level:g} after {after}")


def window_mean(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside {time[0]:g} to {time[-1]:g}")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, value)))


def moving_mean(time, value, width):
    """Value on a uniform grid of width/20, averaged over a centred window of width."""
    if time[-1] - time[0] < 2 * width:
        raise MeasureError(f"the run is shorter than twice the {width:g} s averaging window")
    step = width / 20
    grid = np.arange(time[0], time[-1], step)
    samples = np.interp(grid, time, value)
    kernel = np.ones(20) / 20
    mean = np.convolve(samples, kernel, mode="same")
    # the half windows at either end average in zeros, so they are dropped
    return grid[10:-10], mean[10:-10]


def settle_time(time, value, final, tolerance, start, end=None):
    """Time from start until value stays within tolerance (a fraction of |final|) of final up to end."""
    band = tolerance * abs(final)
    if band <= 0:
        raise MeasureError("settling band is zero")
    end = time[-1] if end is None else end
    inside_window = (time >= start) & (time <= end)
    outside = np.nonzero((np.abs(value - final) > band) & inside_window)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > end:
        raise MeasureError("the waveform has not settled by the end of its window")
    return float(time[last + 1] - start)


def last_edge(time, value, level):
    """Time of the last crossing of level in either direction."""
    above = value > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise MeasureError(f"no edge through {level:g}")
    index = changes[-1] + 1
    before, now = value[index - 1] - level, value[index] - level
    return time[index - 1] + before / (before - now) * (time[index] - time[index - 1])


def first_edge(time, value, level, after=None):
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = value[start:] > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        raise MeasureError(f"no edge through {level:g}")
    index = start + changes[0] + 1
    before, now = value[index - 1] - level, value[index] - level
    return time[index - 1] + before / (before - now) * (time[index] - time[index - 1])


# loop gain

def loop_gain(tv_re, tv_im, ti_re, ti_im):
    """Loop gain from the voltage and current injection ratios: 1/(T+1) = 1/(Tv+1) + 1/(Ti+1)."""
    voltage = np.asarray(tv_re) + 1j * np.asarray(tv_im)
    current = np.asarray(ti_re) + 1j * np.asarray(ti_im)
    return 1.0 / (1.0 / (voltage + 1.0) + 1.0 / (current + 1.0)) - 1.0


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first fall of |T| through 1, T positive at low frequency."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain phase {phase[0]:.1f} deg at the lowest frequency: wrong loop sign")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to 1 in the swept range")
    index = below[0]
    low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = low / (low - high)
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + crossing_phase


# benches

def charge(folder):
    table = read_table(os.path.join(folder, "charge.dat"))
    time = column(table, "time")
    vbat = column(table, "vbat")
    ibat = column(table, "ibat")
    ideal = float(column(table, "ideal")[0])
    pulses = column(table, "vg1")

    level = 0.5 * float(np.max(pulses))
    start = first_edge(time, pulses, level)
    stop = last_edge(time, pulses, level)

    # the phases are found on the current averaged over a microsecond, free of the pulse ripple:
    # cv starts where it falls through 90% of its cc level, after having come within 1% of it
    grid, mean = moving_mean(time, ibat, 1e-6)
    running = mean[(grid >= start) & (grid <= stop)]
    if np.max(running) <= 0:
        raise MeasureError("no charge current while the pulses run")
    level_cc = float(np.median(running[running > 0.5 * np.max(running)]))
    reached = crossing(grid, mean, 0.99 * level_cc, "rise", after=start)
    try:
        cv_start = crossing(grid, mean, 0.9 * level_cc, "fall", after=reached)
    except MeasureError:
        raise MeasureError("the current never tapers, so the run does not reach cv") from None
    if cv_start > stop:
        raise MeasureError("the current tapers only after the pulses stop, so the run does not reach cv")

    # cc is read over ten microseconds ending 5 us before the current leaves its 2% band
    cc_end = crossing(grid, mean, 0.98 * level_cc, "fall", after=reached) - 5e-6
    plateau = window_mean(time, ibat, cc_end - 10e-6, cc_end)
    settled = start + settle_time(time, ibat, plateau, 0.02, start, end=cc_end)
    return {
        "cc_error_pct": 100.0 * (plateau / ideal - 1.0),
        "cc_us": 1e6 * (cc_end - settled),
        "cv_us": 1e6 * (stop - cv_start),
        "soft_start_us": 1e6 * (settled - start),
        "vbat_cv_v": window_mean(time, vbat, stop - 5e-6, stop),
    }


def stability(folder):
    figures = {}
    for loop in ("cc", "cv", "eq"):
        margins, uncrossed = [], []
        for name in sorted(os.listdir(folder)):
            if name.startswith(f"loop_{loop}_") and name.endswith("_voltage.dat"):
                voltage = read_table(os.path.join(folder, name))
                current = read_table(os.path.join(folder, name.replace("_voltage", "_current")))
                frequency = column(voltage, "frequency")
                if not np.allclose(frequency, column(current, "frequency")):
                    raise MeasureError(f"{name}: the two injections were swept differently")
                gain = loop_gain(column(voltage, "tvre"), column(voltage, "tvim"),
                                 column(current, "tire"), column(current, "tiim"))
                if np.max(np.abs(gain)) < 1:
                    # a loop whose gain stays below 1 has no crossover and is stable at any
                    # phase; it is listed with its largest gain but the sign is still checked
                    if abs(np.degrees(np.angle(gain[0]))) > 45:
                        raise MeasureError(f"{name}: wrong loop sign at the lowest frequency")
                    uncrossed.append(float(np.max(np.abs(gain))))
                else:
                    margins.append(phase_margin(frequency, gain))
        if not margins:
            raise MeasureError(f"no loop gain of the {loop} loop crosses 1 in {folder}")
        figures[f"{loop}_pm_deg"] = margins
        if uncrossed:
            figures[f"{loop}_uncrossed_gain"] = uncrossed
    return figures


def link(folder):
    table = read_table(os.path.join(folder, "link.dat"))
    time = column(table, "time")
    pulses = column(table, "vg1")
    enable = column(table, "en")
    vin = column(table, "vin")
    level = 0.5 * float(np.max(pulses))
    gate_gap = np.maximum(column(table, "vhi") - column(table, "ga"), column(table, "vhi") - column(table, "gb"))

    releases, pulloffs = [], []
    searched = time[0]
    while True:
        try:
            first = first_edge(time, pulses, level, after=searched)
        except MeasureError:
            break
        on = crossing(time, enable - 0.5 * vin, 0.0, "rise", after=first)
        releases.append(on - first)
        # the burst ends at the last edge before a gap of more than a microsecond
        edges = _edges(time, pulses, level, first)
        gaps = np.nonzero(np.diff(edges) > 1e-6)[0]
        last = edges[gaps[0]] if len(gaps) else edges[-1]
        off = crossing(time, gate_gap, 0.1, "fall", after=last)
        pulloffs.append(off - last)
        searched = last + 1e-6
    if not releases:
        raise MeasureError("no pulse burst in the run")
    return {
        "release_us": [1e6 * value for value in releases],
        "pulloff_us": [1e6 * value for value in pulloffs],
    }


def _edges(time, value, level, after):
    start = int(np.searchsorted(time, after))
    above = value[start:] > level
    changes = np.nonzero(above[1:] != above[:-1])[0] + start + 1
    return time[changes]


def startup(folder):
    """Settling of the bias from each enable edge, EN rising through half of VIN."""
    table = read_table(os.path.join(folder, "startup.dat"))
    time = column(table, "time")
    bias = column(table, "bias")
    enable = column(table, "en") - 0.5 * column(table, "vin")
    settles = []
    searched = time[0]
    while True:
        try:
            edge = crossing(time, enable, 0.0, "rise", after=searched)
        except MeasureError:
            break
        try:
            end = crossing(time, enable, 0.0, "fall", after=edge)
        except MeasureError:
            end = time[-1]
        final = window_mean(time, bias, end - 5e-6, end)
        if final <= 0:
            raise MeasureError(f"the bias current is not positive before {end:g} s")
        if abs(np.interp(edge, time, bias)) > 0.5 * final:
            raise MeasureError(f"the bias was already running at the enable edge at {edge:g} s")
        settles.append(1e6 * settle_time(time, bias, final, 0.05, edge, end=end))
        searched = end
    if not settles:
        raise MeasureError("EN never rises through half of VIN")
    return {"settle_us": settles}


def reverse(folder):
    """Cell current at the end of each held input (lowend, then staticend) and over the fall."""
    table = read_table(os.path.join(folder, "reverse.dat"))
    time = column(table, "time")
    current = column(table, "ibatout")
    held = [window_mean(time, current, end - 10e-6, end)
            for end in (float(column(table, "lowend")[0]), float(column(table, "staticend")[0]))]

    # the input falls through the cell voltage after the static part
    static_end = float(column(table, "staticend")[0])
    gap = column(table, "vin") - column(table, "vbat")
    below = crossing(time, gap, 0.0, "fall", after=static_end)
    passing = window_mean(time, current, below, time[-1])
    return {"static_na": [1e9 * value for value in held], "sweep_na": 1e9 * passing}


def well(folder):
    worst = []
    for name in sorted(os.listdir(folder)):
        if name.startswith("well_") and name.endswith(".dat"):
            table = read_table(os.path.join(folder, name))
            vhi = column(table, "vhi")
            forward = np.maximum(column(table, "vin") - vhi, column(table, "vbat") - vhi)
            worst.append(float(np.max(forward)))
    if not worst:
        raise MeasureError(f"no well ramp tables in {folder}")
    return {"forward_v": worst}


def cv(folder):
    """Battery voltage at which the current falls through 1 mA, read off the points of a search
    that brackets the crossing. The lowest point must lie above 1 mA and the highest below, so a
    cv loop that never lets go fails, and the points either side of the crossing must lie within
    0.5 mV of source of each other."""
    table = read_table(os.path.join(folder, "cv_search.dat"))
    order = np.argsort(column(table, "vbat"), kind="stable")
    source = column(table, "source")[order]
    vbat = column(table, "vbat")[order]
    current = column(table, "ibat")[order]

    # The operating point at the lowest level starts from scratch, and in a few mismatch samples
    # it lands on a second solution with the pass gate off (a few uA out of the cell). That point
    # is set aside when the next one charges at more than 1 mA; any other point out of order fails.
    if len(current) > 2 and abs(current[0]) < 1e-4 and current[1] > 1e-3:
        source, vbat, current = source[1:], vbat[1:], current[1:]
    if current[0] <= 1e-3 or current[-1] >= 1e-3:
        raise MeasureError(f"the current runs from {1e3 * current[0]:.3g} to {1e3 * current[-1]:.3g} mA, "
                           "not down through 1 mA")
    # a point on 1 mA is the crossing itself
    below = int(np.nonzero(current <= 1e-3)[0][0])
    if np.any(current[below:] > 1e-3):
        raise MeasureError("the current rises above 1 mA again above the crossing")
    gap = abs(source[below] - source[below - 1])
    if current[below] < 1e-3 and gap > 0.5e-3:
        raise MeasureError(f"the points either side of 1 mA lie {1e3 * gap:.3g} mV of source apart")
    return {"vbat_v": float(crossing(vbat, current, 1e-3, "fall"))}


def drain_sweep(folder):
    """Worst cell current over a staircase of held input levels, each read at the end of its step."""
    table = read_table(os.path.join(folder, "drain_sweep.dat"))
    time = column(table, "time")
    vin = column(table, "vin")
    vbat = column(table, "vbat")
    current = column(table, "ibat")
    step = float(column(table, "step")[0])
    if step <= 0:
        raise MeasureError(f"step of {step:g} s")
    count = int(math.floor(time[-1] / step + 1e-6))
    if count < 2:
        raise MeasureError("the run holds fewer than two input levels")

    # the last tenth of each step is read, and must agree with the tenth before it, so the
    # capacitive current of the edge has died away
    levels, currents = [], []
    for index in range(count):
        start, stop = (index + 0.9) * step, min((index + 1) * step, time[-1])
        inside = (time >= start) & (time <= stop)
        if np.ptp(vin[inside]) > 0.01:
            raise MeasureError(f"the input is not held at the end of step {index + 1}")
        late = window_mean(time, current, start, stop)
        early = window_mean(time, current, start - 0.1 * step, start)
        if abs(late - early) > 5e-9 + 0.05 * abs(late):
            raise MeasureError(f"the cell current has not settled in step {index + 1}: "
                               f"{1e9 * early:.1f} then {1e9 * late:.1f} nA")
        levels.append(window_mean(time, vin, start, stop))
        currents.append(late)

    cell = window_mean(time, vbat, time[0], time[-1])
    if min(levels) > 0.05 or max(levels) < cell - 0.05:
        raise MeasureError(f"the held input spans {min(levels):.2f} to {max(levels):.2f} V, "
                           f"not 0 V to the {cell:.2f} V cell")
    worst = int(np.argmax(currents))
    return {"ibat_na": 1e9 * currents[worst], "vin_worst_v": levels[worst],
            "step_vin_v": levels, "step_na": [1e9 * value for value in currents]}


def full_enable(folder):
    """Cell current after the first pulse: mean from 5 us on, and the largest 1 us mean."""
    table = read_table(os.path.join(folder, "full_enable.dat"))
    time = column(table, "time")
    current = column(table, "ibat")
    pulses = column(table, "vg1")
    first = first_edge(time, pulses, 0.5 * float(np.max(pulses)))
    if time[-1] - first < 20e-6:
        raise MeasureError("the run ends less than 20 us after the first pulse")
    grid, mean = moving_mean(time, current, 1e-6)
    after = grid >= first
    return {"mean_ua": 1e6 * window_mean(time, current, first + 5e-6, time[-1]),
            "peak_ua": 1e6 * float(np.max(mean[after]))}


def range_loss(folder):
    """Return to the low range within 20 us of VDD18 being lost while charging on the high range,
    and the VDD18 level at which VDDOK rises again on the slow ramp that follows."""
    table = read_table(os.path.join(folder, "range.dat"))
    time = column(table, "time")
    current = column(table, "ibat")
    supply = column(table, "vdd18")
    good = column(table, "vddok")
    drop = crossing(time, supply, 0.5 * float(supply[0]), "fall")
    end = drop + 20e-6
    if time[-1] < end:
        raise MeasureError("the run ends less than 20 us after the supply falls")
    before = window_mean(time, current, drop - 5e-6, drop)
    after = window_mean(time, current, end - 5e-6, end)
    low = before * 500 / 2000
    if before < 5e-3:
        raise MeasureError(f"{1e3 * before:.3g} mA before the supply falls, not charging on the high range")
    if after < 0.75 * low:
        raise MeasureError(f"{1e3 * after:.3g} mA after the supply falls, below the low range's {1e3 * low:.3g} mA")
    window = (time >= drop) & (time <= end)
    high = np.nonzero(window & (current > 1.2 * low))[0]
    if len(high) == 0:
        back = 0.0
    else:
        back = float(min(time[high[-1] + 1], end) - drop)
    level = 0.5 * float(np.max(good[time <= drop]))
    fall = crossing(time, good, level, "fall", after=drop)
    rise = crossing(time, good, level, "rise", after=end)
    return {"vdd18_loss_us": 1e6 * back, "ibat_before_ma": 1e3 * before, "ibat_after_ma": 1e3 * after,
            "vddok_fall_us": 1e6 * (fall - drop), "vddok_on_v": float(np.interp(rise, time, supply))}


def switch_points(folder, name, sweep_name, signal_name, first, second):
    """Sweep values at which a comparator output, swinging 0 to the input, switches on the way out
    and on the way back of a ramp (column 'ramp', rising from 0 to its peak and back to 0);
    it must switch exactly once on each way."""
    table = read_table(os.path.join(folder, name))
    sweep = column(table, sweep_name)
    signal = column(table, signal_name)
    ramp = column(table, "ramp")
    level = 0.5 * float(np.min(column(table, "input")))
    peak = int(np.argmax(ramp))
    if ramp[peak] <= 0 or ramp[0] > 0.05 * ramp[peak] or ramp[-1] > 0.05 * ramp[peak]:
        raise MeasureError(f"{name}: the ramp does not rise from 0 and return")
    points = []
    for part, direction, way in ((slice(0, peak + 1), first, "out"), (slice(peak, None), second, "back")):
        above = signal[part] > level
        changes = int(np.count_nonzero(above[1:] != above[:-1]))
        if changes != 1:
            raise MeasureError(f"{name}: {signal_name} switches {changes} times on the way {way}, not once")
        points.append(float(crossing(sweep[part], signal[part], level, direction)))
    return points


def mon(folder):
    """Precharge and recharge thresholds of the cell, and the cell current at which TERM asserts."""
    figures = {}
    rise, fall = switch_points(folder, "mon_pre.dat", "vbat", "pre", "fall", "rise")
    figures.update(precharge_rise_v=rise, precharge_fall_v=fall, precharge_hysteresis_mv=1e3 * (rise - fall))
    fall, rise = switch_points(folder, "mon_rch.dat", "vbat", "rch", "rise", "fall")
    figures.update(recharge_fall_v=fall, recharge_rise_v=rise, recharge_hysteresis_mv=1e3 * (rise - fall))
    for case in ("low", "high"):
        name = f"mon_term_{case}.dat"
        setting = column(read_table(os.path.join(folder, name)), "iset")
        if np.ptp(setting) > 1e-6 * abs(float(setting[0])) or float(setting[0]) <= 0:
            raise MeasureError(f"{name}: the set current is not a steady positive value")
        tenth = 0.1 * float(setting[0])
        asserted, released = switch_points(folder, name, "ibat", "term", "rise", "fall")
        figures[f"term_{case}_error_pct"] = 100 * (asserted / tenth - 1)
        figures[f"term_{case}_ua"] = 1e6 * asserted
        figures[f"term_{case}_release_pct"] = 100 * (released / tenth - 1)
    return figures


def hold(folder):
    """Cell current through a hold while charging: the time until it stays below 1 uA after HOLD18
    rises, and its return after HOLD18 falls against its value before the hold. EN and the bias
    must stay up through the hold."""
    table = read_table(os.path.join(folder, "hold.dat"))
    time = column(table, "time")
    current = column(table, "ibat")
    supply = column(table, "vin")
    request = column(table, "hold18")
    enable = column(table, "en")
    leak = column(table, "vleak")
    level = 0.5 * float(np.max(request))
    start = crossing(time, request, level, "rise")
    stop = crossing(time, request, level, "fall", after=start)
    if stop - start < 25e-6:
        raise MeasureError(f"the hold lasts {1e6 * (stop - start):.3g} us, less than 25 us")
    if time[-1] - stop < 60e-6:
        raise MeasureError("the run ends less than 60 us after the hold")

    # one mean over about three pulse periods, so the ripple of the gate pulses does not count
    grid, mean = moving_mean(time, current, 0.25e-6)
    before = window_mean(time, current, start - 5e-6, start)
    if before < 5e-3:
        raise MeasureError(f"{1e3 * before:.3g} mA before the hold, not charging on the high range")
    earlier = window_mean(time, current, start - 10e-6, start - 5e-6)
    if abs(before - earlier) > 5e-3 * before:
        raise MeasureError(f"the current moves {100 * (before / earlier - 1):.2g} % in the 10 us before the hold, "
                           "so it has not settled")
    held = (grid >= start) & (grid <= stop)
    above = np.nonzero(held & (mean >= 1e-6))[0]
    if len(above) and grid[above[-1]] >= stop - 1e-6:
        raise MeasureError("the cell current is still above 1 uA at the end of the hold")
    off = float(grid[above[-1] + 1] - start) if len(above) else 0.0
    during = window_mean(time, current, stop - 1e-6, stop)

    # EN and the bias through the hold: EN near the input, VLEAK a mirror gate below it
    inside = (time >= start) & (time <= stop)
    enable_low = float(np.min(enable[inside] - 0.9 * supply[inside]))
    leak_gap = float(np.min(supply[inside] - leak[inside]))
    if enable_low < 0:
        raise MeasureError(f"EN fell {-enable_low:.3g} V below 0.9 VIN during the hold")
    if leak_gap < 0.5:
        raise MeasureError(f"VLEAK came within {leak_gap:.3g} V of VIN during the hold, so the bias stopped")

    after = window_mean(time, current, time[-1] - 5e-6, time[-1])
    half = crossing(grid, mean, 0.5 * before, "rise", after=stop)
    return {"off_us": 1e6 * off, "ibat_hold_ua": 1e6 * during, "ibat_before_ma": 1e3 * before,
            "return_error_pct": 100 * (after / before - 1), "return_half_us": 1e6 * (half - stop),
            "en_margin_v": enable_low, "vleak_below_vin_v": leak_gap}


BENCHES = {"charge": charge, "stability": stability, "link": link, "startup": startup, "cv": cv,
           "reverse": reverse, "well": well,
           "full_enable": full_enable, "drain_sweep": drain_sweep, "range": range_loss, "mon": mon,
           "hold": hold}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.dir:
        print("measure: no run folder (set SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments.bench](arguments.dir)
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
