#!/usr/bin/env python3
"""Characteristics tables of the datasheet from the run folders of one `signoff run` of the charger."""

import argparse
import math
import os
import re
import sys
import tomllib

EXTRACTED = "extracted core, schematic rest"

# parameter, conditions, bench, figure, unit, source, row that holds it (None: reported only)
ROWS = [
    ("Charge current error", "whole charger against ratio x VCTL / 200 kohm, 5 mA on the high range, "
     "pulses running", "charge", "cc_error_pct", "%", EXTRACTED,
     "charge_typical"),
    ("Soft start", "first pulse to the charge current within 2 % of its cc value", "charge",
     "soft_start_us", "us", EXTRACTED, None),
    ("Voltage held in cv", "whole charger at 4.5 V input, end of the cv phase", "charge", "vbat_cv_v", "V", EXTRACTED,
     "charge_corners"),
    ("R_SET", "current-set resistor as simulated", "model", "rset_kohm", "kohm", "schematic", None),
    ("Set-current error, low range", "Ibat against 500 x VCTL / R_SET at VCTL 0.2 V, R_SET as simulated",
     "cc_set", "error_low_pct", "%", EXTRACTED, "cc_set_error_0p5ma"),
    ("Set-current error, high range", "Ibat against 2000 x VCTL / R_SET at VCTL 0.2 V, R_SET as simulated",
     "cc_set", "error_high_pct", "%", EXTRACTED, "cc_set_error_2ma"),
    ("Copy error at 1 mA", "1 mA, low range, 0.8 V headroom", "copy", "error_1ma_pct", "%", EXTRACTED, "copy_1ma"),
    ("Copy error at 10 mA", "10 mA, high range, 0.8 V headroom", "copy", "error_10ma_pct", "%", EXTRACTED,
     "copy_10ma"),
    ("cv point", "1 mA crossing, low range limited to 2 mA, VIN 4.5 and 5.5 V", "cv", "vbat_v", "V",
     EXTRACTED, "cv"),
    ("Headroom droop", "10 mA at 300 mV against 500 mV headroom, 3.6 V input", "headroom", "droop_pct",
     "%", EXTRACTED, "cc_headroom"),
    ("Overhead", "input current less cell current at 10 mA, sense current included", "overhead",
     "iq_ua", "uA", EXTRACTED, "overhead"),
    ("Cell drain, link off", "BAT pin alone, VIN pulled to 0 V through the rectifier load, 4.2 V cell",
     "drain", "ibat_na", "nA", EXTRACTED, "drain"),
    ("Cell drain, steady input",
     "BAT pin alone, worst of the held VIN levels from 0 V to the 4.2 V cell, link off",
     "drain_sweep", "ibat_na", "nA", EXTRACTED, "drain_sweep"),
    ("Release", "first pulse to EN, from the full off state", "link", "release_us", "us", EXTRACTED,
     "release"),
    ("Pull-off", "last pulse to GA and GB within 100 mV of VHI", "link", "pulloff_us", "us", EXTRACTED,
     "pulloff"),
    ("Bias start-up", "enable edge to the bias within 5 %", "startup", "settle_us", "us", EXTRACTED,
     "bias_startup"),
    ("Current loop margin", "0.5 mA low range, 10 mA high range", "stability", "cc_pm_deg", "deg",
     "schematic", "cc_loop_margin"),
    ("cv loop margin", "both ranges, 0.2 and 5 ohm cell resistance", "stability", "cv_pm_deg", "deg",
     "schematic", "cv_loop_margin"),
    ("Equaliser margin", "1 and 10 mA", "stability", "eq_pm_deg", "deg", "schematic", "equaliser_margin"),
    ("Reverse current, static", "VIN 3.0 and 3.6 V, BAT 4.0 V, pulses running", "reverse", "static_na",
     "nA", EXTRACTED, "reverse_static"),
    ("Reverse current, falling input", "VIN falling through BAT at 5 mV/us", "reverse", "sweep_na", "nA",
     EXTRACTED, "reverse_sweep"),
    ("Well forward bias",
     "VIN ramped 0 to 5.5 V in 100 us and back, and input cut at 10 mA "
     "(a rise of about 1 V/us through the cell voltage exceeds 0.3 V)",
     "well", "forward_v", "V", EXTRACTED, "well_forward"),
    ("Full cell", "pass current, cell at 4.25 V, high range at 10 mA", "full", "pass_ua", "uA", EXTRACTED,
     "full_cell_off"),
    ("Full cell at enable", "mean cell current after the first pulse, cell at 4.25 V", "full_enable",
     "mean_ua", "uA", EXTRACTED, "full_cell_enable"),
    ("Model against transistors, 0.5 mA", "CC current, low range, VCTL from R_SET", "model",
     "cc_error_0p5ma_pct", "%", "model and " + EXTRACTED, "model_0p5ma"),
    ("Model against transistors, 10 mA", "CC current, high range, VCTL from R_SET", "model",
     "cc_error_10ma_pct", "%", "model and " + EXTRACTED, "model_10ma"),
    ("Model current at nominal setting", "VCTL 0.2 V, low range, against 500 x 0.2 V / 200 kohm", "model",
     "cc_typical_error_pct", "%", "model", "model_cc_typical"),
    ("Model against transistors, full cell", "cell at 4.25 V, high range at 10 mA, input at least 4.5 V",
     "model", "full_cell_error_ua", "uA", "model and " + EXTRACTED, "model_full_cell"),
    ("Model against transistors, taper", "cell voltage at half the cc current, high range at 10 mA",
     "model", "taper_half_error_mv", "mV", "model and " + EXTRACTED, "model_taper"),
    ("Model against transistors, soft start", "first pulse to half the current, low range at 0.75 and 1.5 mA",
     "model", "soft_start_error_pct", "%", "model and " + EXTRACTED, "model_soft_start"),
    ("Model against transistors, link off", "cell current with VIN held at 0, 2 and 3.6 V, 4.2 V cell",
     "model", "drain_error_pct", "%", "model and " + EXTRACTED, "model_drain"),
    ("Model against transistors, precharge", "cell at 2.0 V, VCTL 0.2 V low range and 1.0 V high range",
     "model", "precharge_error_pct", "%", "model and " + EXTRACTED, "model_precharge"),
    ("Model against transistors, termination", "cell current at which TERM asserts, VCTL 0.2 V low range "
     "and 1.0 V high range", "model", "term_error_pct", "%", "model and " + EXTRACTED, "model_term"),
    ("VDD18 loss", "VDD18 and RANGE to 0 V in 100 ns at 10 mA on the high range, until the low range's "
     "current", "range", "vdd18_loss_us", "us", EXTRACTED, "range_vdd18_loss"),
    ("VDDOK threshold", "VDD18 at which VDDOK rises on a slow ramp after the loss", "range", "vddok_on_v",
     "V", EXTRACTED, None),
    ("Precharge current, low range", "cell at 2.0 V against a fifth of 500 x VCTL / R_SET at VCTL 0.2 V",
     "mon", "precharge_low_error_pct", "%", EXTRACTED, "precharge_current_low"),
    ("Precharge current, high range", "cell at 2.0 V against a fifth of 2000 x VCTL / R_SET at VCTL 1.0 V",
     "mon", "precharge_high_error_pct", "%", EXTRACTED, "precharge_current_high"),
    ("Precharge threshold, rising", "cell ramped up, VREF 1.2 V", "mon", "precharge_rise_v", "V", EXTRACTED,
     "precharge_threshold"),
    ("Precharge threshold, falling", "cell ramped down, VREF 1.2 V", "mon", "precharge_fall_v", "V",
     EXTRACTED, None),
    ("Cell current, deep cell", "share of the set current with the cell at 0 V and 1.5 V, both ranges",
     "mon", "deep_pct", "%", EXTRACTED, "precharge_deep"),
    ("Termination current, low range", "against a tenth of the set current at VCTL 0.2 V", "mon",
     "term_low_error_pct", "%", EXTRACTED, "term_current_low"),
    ("Termination current, high range", "against a tenth of the set current at VCTL 1.0 V", "mon",
     "term_high_error_pct", "%", EXTRACTED, "term_current_high"),
    ("Recharge threshold, falling", "cell ramped down, VREF 1.2 V", "mon", "recharge_fall_v", "V", EXTRACTED,
     "recharge_threshold"),
    ("Recharge threshold, rising", "cell ramped up, VREF 1.2 V", "mon", "recharge_rise_v", "V", EXTRACTED,
     None),
    ("Hold, current off", "HOLD18 rising to the cell current below 1 uA, 10 mA on the high range", "hold",
     "off_us", "us", EXTRACTED, "hold_off"),
    ("Hold, return", "current after HOLD18 falls against its value before the hold", "hold",
     "return_error_pct", "%", EXTRACTED, "hold_return"),
    ("Hold, return to half current", "HOLD18 falling to half the current, through the soft start", "hold",
     "return_half_us", "us", EXTRACTED, None),
    ("Oxide stress, 5 V devices", "largest gate voltage over the link sequence, a late VG1 fall and an "
     "input cut at 10 mA", "stress", "max_oxide_v", "V", EXTRACTED, "device_stress"),
    ("Oxide stress, 1.8 V devices", "largest gate voltage in the same run", "stress", "max_oxide_18_v", "V",
     EXTRACTED, "device_stress_18"),
    ("Gate driver current", "mean current from VG1 while charging at 10 mA under pulses", "overhead",
     "vg1_ua", "uA", EXTRACTED, "overhead_vg1"),
]

FOLDER = re.compile(r"^(?P<corner>[a-z0-9]+)(?P<at>(_[a-z0-9]+_[-0-9.]+)*?)(_sample_(?P<sample>[0-9]+))?$")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
LOGS = ("post.log", "command.log", "run.log")
CORNERS = ("tt", "slow", "fast")


class CharacteristicsError(Exception):
    pass


def read_log(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    continue
                if not math.isfinite(value):
                    raise CharacteristicsError(f"{path}: {match.group(1)} = {match.group(2)}")
                figures.setdefault(match.group(1), []).append(value)
    return figures


def figures_of(folder):
    """Every 'name = number' line of a run, the post script's taking the place of the deck's."""
    logs = [name for name in LOGS if os.path.isfile(os.path.join(folder, name))]
    if not logs:
        raise CharacteristicsError(f"{folder}: no log of figures")
    figures = {}
    for name in reversed(logs):
        figures.update(read_log(os.path.join(folder, name)))
    return figures


def runs(spec, bench):
    """(corner, sample, figures, at) of each run folder of a bench; at is the folder's condition suffix."""
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        raise CharacteristicsError(f"{folder}: no runs of the {bench} bench")
    found = []
    for name in sorted(os.listdir(folder)):
        match = FOLDER.match(name)
        if match and os.path.isdir(os.path.join(folder, name)):
            found.append((match.group("corner"), match.group("sample"), figures_of(os.path.join(folder, name)),
                          match.group("at")))
    if not found:
        raise CharacteristicsError(f"{folder}: no run folders")
    return found


def summary(spec, bench, figure, only=None, held=None):
    """Least, typical and greatest value over the runs at the corners in only and, with held
    True or False, only the runs with or without a condition such as an input voltage. Typical is
    the mean of the nominal runs at tt, or of the tt samples where the bench has no nominal run."""
    values, nominal, tt_samples, corners, samples = [], [], [], set(), 0
    for corner, sample, figures, at in runs(spec, bench):
        if only is not None and corner not in only:
            continue
        if held is not None and bool(at) != held:
            continue
        if figure not in figures:
            raise CharacteristicsError(f"{spec}/{bench}: a run at {corner} printed no {figure}")
        values += figures[figure]
        corners.add(corner)
        if corner == "tt":
            (nominal if sample is None else tt_samples).extend(figures[figure])
        if sample is not None:
            samples += 1
    if not values:
        raise CharacteristicsError(f"{spec}/{bench}: no runs at {', '.join(only or [])}")
    typical = nominal or tt_samples
    return {
        "min": min(values), "max": max(values),
        "typ": sum(typical) / len(typical) if typical else None,
        "corners": [name for name in CORNERS if name in corners] + sorted(corners - set(CORNERS)),
        "samples": samples,
    }


def limits(configuration):
    """Bounds of every row in a configuration and the files it includes, by row name."""
    bounds = {}
    pending = [configuration]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharacteristicsError(f"{path}: {error}") from None
        if "include" in data:
            pending.append(data["include"])
        for row in data.get("spec", []):
            bounds[row["name"]] = (row.get("min"), row.get("max"), row.get("corners"), "at" in row)
    return bounds


def limit_text(bounds):
    low, high = bounds[:2]
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    raise CharacteristicsError("a row with neither bound")


def number(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def table(spec, origin, bounds):
    lines = [f".. generated by doc/characteristics.py from {origin}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Parameter", "     - Conditions", "     - Limit", "     - Min", "     - Typ", "     - Max",
             "     - Unit", "     - Runs", "     - Source"]
    for parameter, conditions, bench, figure, unit, source, row in ROWS:
        if not isinstance(conditions, str) or not conditions.strip():
            raise CharacteristicsError(f"{parameter}: no conditions text")
        only, held = None, None
        if row is None:
            limit = "reported"
        elif row in bounds:
            limit = limit_text(bounds[row])
            only, held = bounds[row][2], bounds[row][3]
        else:
            raise CharacteristicsError(f"no row {row} in the configuration")
        result = summary(spec, bench, figure, only, held)
        where = ", ".join(result["corners"])
        if result["samples"]:
            where += f", {result['samples']} sample runs"
        lines += [f"   * - {parameter}", f"     - {conditions}", f"     - {limit}", f"     - {number(result['min'])}",
                  f"     - {number(result['typ'])}", f"     - {number(result['max'])}", f"     - {unit}",
                  f"     - {bench}: {where}", f"     - {source}"]
    return "\n".join(lines) + "\n"


def model_parameters(spec, origin):
    """The model's parameters at each corner, as its bench printed them."""
    columns = {}
    for corner, sample, figures, _ in runs(spec, "model"):
        if sample is None:
            columns[corner] = {name[len("param_"):]: values[-1] for name, values in figures.items()
                               if name.startswith("param_")}
    if not columns or not all(columns.values()):
        raise CharacteristicsError(f"{spec}/model: no parameters printed")
    order = [corner for corner in CORNERS if corner in columns] + sorted(set(columns) - set(CORNERS))
    names = list(columns[order[0]])
    for corner in order:
        if list(columns[corner]) != names:
            raise CharacteristicsError(f"{spec}/model: the {corner} run printed other parameters")
    lines = [f".. generated by doc/characteristics.py from {origin}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Parameter"]
    lines += [f"     - {corner}" for corner in order]
    for name in names:
        lines.append(f"   * - {name}")
        lines += [f"     - {columns[corner][name]:.5g}" for corner in order]
    return "\n".join(lines) + "\n"


def drain_steps(spec, origin):
    """Cell current at each held input level of the drain_sweep run."""
    rows = []
    for corner, sample, figures, _ in runs(spec, "drain_sweep"):
        if "step_vin_v" not in figures or "step_na" not in figures:
            raise CharacteristicsError(f"{spec}/drain_sweep: no step figures at {corner}")
        if len(figures["step_vin_v"]) != len(figures["step_na"]):
            raise CharacteristicsError(f"{spec}/drain_sweep: step figures of unequal length at {corner}")
        rows += [(corner, level, current) for level, current in zip(figures["step_vin_v"], figures["step_na"])]
    lines = [f".. generated by doc/characteristics.py from {origin}; do not edit", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - VIN (V)", "     - Cell current (nA)"]
    for corner, level, current in rows:
        lines += [f"   * - {corner}", f"     - {level:.2f}", f"     - {current:.1f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", help="the spec folder of the run, e.g. build/signoff/charger/spec")
    parser.add_argument("origin", help="words naming the run, written into each table")
    parser.add_argument("--out", default="doc/tables")
    parser.add_argument("--config", default="signoff/charger.toml")
    arguments = parser.parse_args(argv)
    try:
        tables = {
            "characteristics.rst": table(arguments.spec, arguments.origin, limits(arguments.config)),
            "model_parameters.rst": model_parameters(arguments.spec, arguments.origin),
            "drain_steps.rst": drain_steps(arguments.spec, arguments.origin),
        }
    except CharacteristicsError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    os.makedirs(arguments.out, exist_ok=True)
    for name, text in tables.items():
        with open(os.path.join(arguments.out, name), "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
