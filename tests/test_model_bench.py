import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from measure import MeasureError, column, read_table  # noqa: E402


# figures printed by a deck

def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\nrset_low_ohm = 200148\niset_offset_low_v = 1.78545E-03\nother = 3\n")
    figures = model.read_figures(str(log), ["rset_low_ohm", "iset_offset_low_v"])
    assert figures == {"rset_low_ohm": 200148.0, "iset_offset_low_v": pytest.approx(1.78545e-3)}


def test_read_figures_missing_name(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rset_low_ohm = 200148\n")
    with pytest.raises(model.BenchError, match="no value for iset_offset_low_v"):
        model.read_figures(str(log), ["rset_low_ohm", "iset_offset_low_v"])


def test_read_figures_garbled_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rset_low_ohm = 2001x48\n")
    with pytest.raises(model.BenchError, match="no value"):
        model.read_figures(str(log), ["rset_low_ohm"])


def test_read_figures_not_finite(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rset_low_ohm = nan\n")
    with pytest.raises(model.BenchError, match="nan"):
        model.read_figures(str(log), ["rset_low_ohm"])


def test_read_figures_twice(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("rset_low_ohm = 1\nrset_low_ohm = 2\n")
    with pytest.raises(model.BenchError, match="twice"):
        model.read_figures(str(log), ["rset_low_ohm"])


def test_read_figures_no_log(tmp_path):
    with pytest.raises(model.BenchError, match="no log"):
        model.read_figures(str(tmp_path / "none.log"), ["rset_low_ohm"])


# block figures

def test_copy_error_known_answer():
    assert model.copy_error(10.2e-3, 5e-6, 2000) == pytest.approx(0.02)
    assert model.copy_error(0.49e-3, 1e-6, 500) == pytest.approx(-0.02)


def test_copy_error_rejects_reversed_current():
    with pytest.raises(MeasureError):
        model.copy_error(-1e-3, 1e-6, 500)
    with pytest.raises(MeasureError):
        model.copy_error(1e-3, -1e-6, 500)


def test_cv_fit_known_answer():
    # VCVL falls 1.2 V per mV of V(BAT) through 0.6 V at 4.2 V: 0.9 V sits 0.25 mV lower
    crossings = {300: 4.20025, 600: 4.2, 900: 4.19975}
    figures = model.cv_fit(crossings, 0.6, (0.3, 0.9))
    assert figures["cv_point_v"] == pytest.approx(4.2)
    assert figures["cv_gain"] == pytest.approx(1200.0)


def test_cv_fit_rising_output_fails():
    with pytest.raises(MeasureError, match="steadily"):
        model.cv_fit({300: 4.19975, 600: 4.2, 900: 4.20025}, 0.6, (0.3, 0.9))


def test_cv_fit_missing_level_fails():
    with pytest.raises(MeasureError, match="no cv crossing"):
        model.cv_fit({300: 4.20025, 600: 4.2}, 0.6, (0.3, 0.9))


def pulses(start, count, period, stop):
    """Pulse train 0 to 5 V with 2 ns edges, high for half of each period."""
    time = [0.0]
    value = [0.0]
    for number in range(count):
        edge = start + number * period
        time += [edge, edge + 2e-9, edge + period / 2, edge + period / 2 + 2e-9]
        value += [0.0, 5.0, 5.0, 0.0]
    time.append(stop)
    value.append(0.0)
    return np.array(time), np.array(value)


def test_link_delays_known_answer():
    time, vg1 = pulses(5e-6, 20, 73.75e-9, 40e-6)
    last_rise = 5e-6 + 19 * 73.75e-9
    # EN rises 0.1 us after the first edge reaches 2.5 V and falls 10 us after the last rising one
    first = 5e-6 + 1e-9
    grid = np.unique(np.concatenate([time, np.linspace(0, 40e-6, 40001)]))
    pulse_values = np.interp(grid, time, vg1)
    enable = np.interp(grid, [0, first + 0.1e-6, first + 0.1e-6 + 1e-9, last_rise + 1e-9 + 10e-6,
                              last_rise + 1e-9 + 10e-6 + 1e-9, 40e-6], [0, 0, 5, 5, 0, 0])
    figures = model.link_delays(grid, pulse_values, enable, 5.0)
    assert figures["release_s"] == pytest.approx(0.1e-6 + 0.5e-9, abs=2e-9)
    assert figures["pulloff_s"] == pytest.approx(10e-6 + 0.5e-9, abs=2e-9)


def test_link_delays_takes_rising_edges():
    # a falling last edge 37 ns after the last rising one must not shorten the pull-off
    time, vg1 = pulses(5e-6, 3, 73.75e-9, 20e-6)
    grid = np.unique(np.concatenate([time, np.linspace(0, 20e-6, 20001)]))
    last_rise = 5e-6 + 2 * 73.75e-9 + 1e-9
    enable = np.interp(grid, [0, 5.2e-6, 5.2e-6 + 1e-9, last_rise + 8e-6, last_rise + 8e-6 + 1e-9, 20e-6],
                       [0, 0, 5, 5, 0, 0])
    figures = model.link_delays(grid, np.interp(grid, time, vg1), enable, 5.0)
    assert figures["pulloff_s"] == pytest.approx(8e-6, abs=2e-9)


def test_link_delays_no_pulses_fail():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        model.link_delays(time, np.zeros_like(time), np.zeros_like(time), 5.0)


def well_ramp(assert_at, clear_at):
    """VIN falls from 3.45 to 3.15 V and rises back against a 3.3 V cell, REV with the given thresholds."""
    time = np.linspace(0, 120e-6, 12001)
    vin = np.where(time < 60e-6, 3.45 - 5e3 * time, 3.15 + 5e3 * (time - 60e-6))
    bat = np.full_like(time, 3.3)
    gap = vin - bat
    rev = np.zeros_like(time)
    state = False
    for index, value in enumerate(gap):
        if not state and value < assert_at:
            state = True
        elif state and value > clear_at:
            state = False
        rev[index] = 3.45 if state else 0.0
    return time, vin, bat, rev


def test_rev_thresholds_known_answer():
    figures = model.rev_thresholds(*well_ramp(0.04, 0.08), 3.45)
    assert figures["rev_on_v"] == pytest.approx(0.04, abs=1e-3)
    assert figures["rev_off_v"] == pytest.approx(0.08, abs=1e-3)


def test_rev_thresholds_reversed_hysteresis_fails():
    time, vin, bat, rev = well_ramp(0.04, 0.08)
    # REV asserting only on the rising input: the figures come out in the wrong order
    with pytest.raises(MeasureError, match="clears"):
        model.rev_thresholds(time, vin[::-1], bat, rev[::-1], 3.45)


def test_range_threshold_known_answer():
    time = np.linspace(0, 40e-6, 4001)
    vdd18 = np.clip((time - 2e-6) / 38e-6 * 1.8, 0, 1.8)
    gb = np.where(vdd18 < 1.2, 5.0, 1.0)
    figures = model.range_threshold(time, vdd18, gb, 5.0, 1.0)
    assert figures["vdd18_on_v"] == pytest.approx(1.2, abs=2e-3)


def test_range_threshold_never_joined_fails():
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(MeasureError):
        model.range_threshold(time, time * 1e5, np.full_like(time, 5.0), 5.0, 1.0)


# parameter file

def complete_parameters():
    return {name: float(number + 1) for number, name in enumerate(model.PARAMETERS)}


def test_write_parameters(tmp_path):
    path = tmp_path / "chg_model.params"
    model.write_parameters(str(path), complete_parameters(), "tt")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by benches/model.py")
    pairs = dict(line.split() for line in lines[1:] if not line.startswith("#"))
    assert list(pairs) == model.PARAMETERS + list(model.CYCLE_NOMINAL)
    assert float(pairs["rset_ohm"]) == 1.0
    assert float(pairs[model.PARAMETERS[-1]]) == float(len(model.PARAMETERS))
    assert "off_drain_a_13" in pairs and "drain_a" not in pairs
    assert [line for line in lines if "design value" in line] == ["# delay of HOLD: design value, no block run yet"]
    assert float(pairs["hold_off_s"]) == 1e-6
    assert float(pairs["pre_rise_v"]) == model.PARAMETERS.index("pre_rise_v") + 1
    assert float(pairs["term_tap"]) == model.PARAMETERS.index("term_tap") + 1


def typical_case():
    values = {}
    with open(os.path.join(os.path.dirname(__file__), "cases", "model_params_tt.txt")) as handle:
        for line in handle:
            words = line.split("#", 1)[0].split()
            if words:
                values[words[0]] = float(words[1])
    return values


def test_typical_case_holds_the_nominal_hold_delay():
    values = typical_case()
    assert {name: values[name] for name in model.CYCLE_NOMINAL} == model.CYCLE_NOMINAL


def test_written_parameters_run_the_model(tmp_path):
    path = str(tmp_path / "chg_model.params")
    model.write_parameters(path, typical_case(), "tt")
    image = model.compile_model(str(tmp_path))
    log = str(tmp_path / "model_point.log")
    pins = {"vin": 5.0, "vctl": 0.2, "vref": 1.2, "vdd18": 1.8, "range": 0}
    fast = model.run_model(image, path, dict(pins, bat=3.7), log)
    precharge = model.run_model(image, path, dict(pins, bat=2.0), log)
    assert fast == pytest.approx(0.5e-3, rel=0.02)
    assert precharge == pytest.approx(0.1e-3, rel=0.05)


@pytest.mark.parametrize("vdd, vref", [(5.0, 1.5), (3.6, 1.2), (5.5, 1.5), (4.1, 1.2), (4.3, 1.5)])
def test_cc_vref_keeps_fast_charge(vdd, vref):
    cell = vdd - model.HEADROOM
    assert model.cc_vref(cell) == vref
    # 2.675 V is the highest rising precharge threshold that its row allows
    assert cell > 2.675 * vref / model.CV_VREF + 0.1


def test_write_parameters_missing_key_fails(tmp_path):
    values = complete_parameters()
    del values["ron_high_ohm"]
    with pytest.raises(model.BenchError, match="ron_high_ohm"):
        model.write_parameters(str(tmp_path / "p"), values, "tt")


def test_write_parameters_nan_fails(tmp_path):
    values = complete_parameters()
    values["cv_gain"] = math.nan
    with pytest.raises(model.BenchError, match="cv_gain"):
        model.write_parameters(str(tmp_path / "p"), values, "tt")


def test_main_without_run_settings(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 2


def test_run_deck_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model.BenchError, match="not installed"):
        model.run_deck(str(tmp_path), "probe", "probe\n.end\n", [])


def test_run_deck_error_line_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: no such vector xyz'\necho 'ibat_a = 1e-3'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(fake))
    with pytest.raises(model.BenchError, match="no such vector"):
        model.run_deck(str(tmp_path), "probe", "probe\n.end\n", ["ibat_a"])


def test_run_deck_reads_its_figures(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Doing analysis'\necho 'ibat_a = 1.5e-3'\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(fake))
    assert model.run_deck(str(tmp_path), "probe", "probe\n.end\n", ["ibat_a"]) == {"ibat_a": 1.5e-3}


# deck fields

def test_fill_known_answer():
    assert model.fill("VIN vin 0 {vdd}\n.include \"{header}\"\n", {"vdd": 5.0, "header": "h.spice"}) == \
        "VIN vin 0 5.0\n.include \"h.spice\"\n"


def test_fill_missing_field_fails():
    with pytest.raises(model.BenchError, match="no value for deck field cell"):
        model.fill("VBATT cellnode 0 {cell}\n", {"vdd": 5.0})


def test_every_deck_fills(tmp_path):
    # each deck of the bench has a title line and takes its fields from the settings the bench gives
    for name in ("model_blocks.sp", "model_blocks_tran.sp", "model_off.sp", "model_charger.sp", "model_cell.sp",
                 "model_soft.sp", "model_drain.sp"):
        with open(os.path.join(model.BENCHES, name)) as handle:
            text = handle.read()
        assert text.splitlines()[0] and not text.startswith(("*", ".")), name
        fields = set(model.FIELD.findall(text))
        assert model.fill(text, {field: 1 for field in fields}).count("{") == 0


def test_deck_missing_file_fails():
    with pytest.raises(model.BenchError, match="no such deck"):
        model.deck("model_none.sp", {})


def test_staircase_known_answer():
    assert model.staircase([0.0, 2.0, 3.6], 50e-6) == "0 0 5e-05 0 5.1e-05 2 0.0001 2 0.000101 3.6"


# held levels and the link-off table

def held(levels, currents, hold=40e-6, settle=None):
    """Staircase of input levels with a current per level, each stepping just after the end of the hold
    before it as the deck's edges do; settle adds a decay that lasts into the hold."""
    time = np.linspace(0, len(levels) * hold, len(levels) * 400 + 1)
    index = np.clip(np.ceil(time / hold - 1e-9).astype(int) - 1, 0, len(levels) - 1)
    vin = np.array(levels)[index]
    current = np.array(currents)[index]
    if settle is not None:
        current = current + settle * np.exp(-(time - index * hold) / (0.5 * hold))
    return time, vin, current


def test_held_levels_known_answer():
    time, vin, current = held([0.0, 2.0, 3.6], [9e-9, 13e-9, 52e-9])
    levels, means = model.held_levels(time, vin, {"drain": current}, 40e-6, 3)
    assert levels == pytest.approx([0.0, 2.0, 3.6])
    assert means["drain"] == pytest.approx([9e-9, 13e-9, 52e-9])


def test_held_levels_unsettled_fails():
    time, vin, current = held([0.0, 2.0, 3.6], [9e-9, 13e-9, 52e-9], settle=1e-6)
    with pytest.raises(MeasureError, match="not settled"):
        model.held_levels(time, vin, {"drain": current}, 40e-6, 3)


def test_held_levels_short_run_fails():
    time, vin, current = held([0.0, 2.0], [9e-9, 13e-9])
    with pytest.raises(MeasureError, match="before its 3 holds"):
        model.held_levels(time, vin, {"drain": current}, 40e-6, 3)


def test_held_levels_moving_input_fails():
    time, vin, current = held([0.0, 2.0, 3.6], [9e-9, 13e-9, 52e-9])
    vin = vin + 0.1 * np.sin(2e6 * time)
    with pytest.raises(MeasureError, match="not held"):
        model.held_levels(time, vin, {"drain": current}, 40e-6, 3)


def test_off_table_known_answer():
    # below the cell the rail is fed from the cell, above it from the input
    values = model.off_table([0.0, 3.5, 5.5], 4.2, [-9e-9, 3e-7, 7e-7], [8e-9, 2e-9, 4e-9], [1e-9, 5e-8, -3e-9])
    assert values["off_vin_v_1"] == 3.5
    assert values["off_drain_a_0"] == pytest.approx(9e-9)
    assert values["off_drain_a_1"] == pytest.approx(5.2e-8)
    assert values["off_iin_a_1"] == pytest.approx(3e-7)
    assert values["off_drain_a_2"] == pytest.approx(-3e-9)
    assert values["off_iin_a_2"] == pytest.approx(7.04e-7)


def test_off_table_level_at_cell_fails():
    with pytest.raises(MeasureError, match="within 50 mV"):
        model.off_table([0.0, 4.2], 4.2, [0, 0], [0, 0], [0, 0])


def test_off_table_falling_levels_fail():
    with pytest.raises(MeasureError, match="do not rise"):
        model.off_table([0.0, 3.5, 2.0], 4.2, [0, 0, 0], [0, 0, 0], [0, 0, 0])


# soft start

def soft_start(delay, rise, final=10e-3, enable_at=1.003e-6, stop=120e-6, start=1e-6):
    """EN step at enable_at, then a smooth-step rise of the current after delay."""
    time = np.linspace(0, stop, 120001)
    x = np.clip((time - enable_at - delay) / rise, 0, 1)
    current = final * x * x * (3 - 2 * x) - 1.5e-6
    enable = np.where(time >= enable_at, 5.0, 0.0)
    return time, current, enable


def test_soft_start_times_known_answer():
    time, current, enable = soft_start(25e-6, 14e-6)
    times = model.soft_start_times(time, current, enable, 1e-6, 5.0)
    assert times["enable_s"] == pytest.approx(3e-9, abs=2e-9)
    assert times["half_s"] == pytest.approx(3e-9 + 32e-6, abs=5e-9)
    assert times["rise_s"] == pytest.approx(14e-6, rel=2e-3)
    assert times["delay_s"] == pytest.approx(25e-6, rel=2e-3)


def test_soft_start_times_rise_not_delay():
    # a longer rise with the same half time moves delay and rise apart, not the half time
    time, current, enable = soft_start(20e-6, 24e-6)
    times = model.soft_start_times(time, current, enable, 1e-6, 5.0)
    assert times["half_s"] == pytest.approx(32.003e-6, abs=5e-9)
    assert times["rise_s"] == pytest.approx(24e-6, rel=2e-3)
    assert times["delay_s"] == pytest.approx(20e-6, rel=2e-3)


def test_soft_start_times_unsettled_fails():
    time, current, enable = soft_start(25e-6, 14e-6, stop=45e-6)
    with pytest.raises(MeasureError, match="not settled"):
        model.soft_start_times(time, current, enable, 1e-6, 5.0)


def test_soft_start_times_no_current_fails():
    time, current, enable = soft_start(25e-6, 14e-6, final=0.0)
    with pytest.raises(MeasureError, match="no charge current"):
        model.soft_start_times(time, current, enable, 1e-6, 5.0)


def test_soft_start_times_no_enable_fails():
    time, current, _ = soft_start(25e-6, 14e-6)
    with pytest.raises(MeasureError):
        model.soft_start_times(time, current, np.zeros_like(time), 1e-6, 5.0)


def soft_half(drive, fixed=10.8e-6, slope=16.6e-6, knee=0.76):
    return fixed + slope / min(drive, knee)


def test_soft_start_fit_known_answer():
    points = [(drive, soft_half(drive)) for drive in (1.0, 0.4, 0.2)]
    fit = model.soft_start_fit(points)
    assert fit["soft_fixed_s"] == pytest.approx(10.8e-6)
    assert fit["soft_knee_v"] == pytest.approx(0.76)


def test_soft_start_fit_any_order():
    points = [(drive, soft_half(drive)) for drive in (0.2, 1.0, 0.4)]
    assert model.soft_start_fit(points)["soft_knee_v"] == pytest.approx(0.76)


def test_soft_start_fit_knee_below_middle_fails():
    points = [(1.0, soft_half(1.0, knee=0.3)), (0.4, soft_half(0.4, knee=0.3)), (0.2, soft_half(0.2, knee=0.3))]
    with pytest.raises(MeasureError):
        model.soft_start_fit(points)


def test_soft_start_fit_shorter_at_low_drive_fails():
    with pytest.raises(MeasureError, match="does not lengthen"):
        model.soft_start_fit([(1.0, 30e-6), (0.4, 50e-6), (0.2, 40e-6)])


def test_soft_start_fit_two_points_fail():
    with pytest.raises(MeasureError, match="three"):
        model.soft_start_fit([(1.0, 30e-6), (0.4, 50e-6)])


# comparisons

def test_relative_error_known_answer():
    assert model.relative_error_pct(1.02e-3, 1e-3) == pytest.approx(2.0)
    assert model.relative_error_pct(0.98e-3, 1e-3) == pytest.approx(-2.0)
    assert model.relative_error_pct(-9e-9, -1e-8) == pytest.approx(-10.0)


def test_relative_error_zero_reference_fails():
    with pytest.raises(MeasureError):
        model.relative_error_pct(1e-3, 0.0)
    with pytest.raises(MeasureError):
        model.relative_error_pct(math.nan, 1e-3)


def test_worst_keeps_sign_in_both_orders():
    assert model.worst([3.0, -7.5, 5.0]) == -7.5
    assert model.worst([-7.5, 5.0, 3.0]) == -7.5
    assert model.worst([-2.0, 8.0]) == 8.0
    assert model.worst([8.0, -2.0]) == 8.0


def test_worst_empty_or_nan_fails():
    with pytest.raises(MeasureError):
        model.worst([])
    with pytest.raises(MeasureError):
        model.worst([1.0, math.nan])


def test_bisect_falling_known_answer():
    # a taper that falls 10 mA per mV from 4.197 V
    def current(bat):
        return min(max(10e-3 * (1 - (bat - 4.197) / 1e-3), 0.0), 10e-3)
    assert model.bisect_falling(current, 4.1, 4.25, 5e-3, 40) == pytest.approx(4.1975, abs=1e-9)


def test_bisect_rising_function_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        model.bisect_falling(lambda bat: bat, 4.1, 4.25, 4.2, 10)


def test_offset_at_known_answer():
    values = {"iset_vctl_low_v": 0.2, "iset_vctl_high_v": 1.0, "iset_offset_low_v": 1e-3, "iset_offset_high_v": 3e-3}
    assert model.offset_at(values, 0.6) == pytest.approx(2e-3)
    assert model.offset_at(values, 0.1) == pytest.approx(1e-3)
    assert model.offset_at(values, 1.2) == pytest.approx(3e-3)


# garbled inputs

def test_held_levels_nan_fails():
    time, vin, current = held([0.0, 2.0, 3.6], [9e-9, 13e-9, 52e-9])
    current[500] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.held_levels(time, vin, {"drain": current}, 40e-6, 3)


def test_off_table_nan_or_ragged_fails():
    with pytest.raises(MeasureError, match="not finite"):
        model.off_table([0.0, 3.5], 4.2, [0, math.nan], [0, 0], [0, 0])
    with pytest.raises(MeasureError, match="length"):
        model.off_table([0.0, 3.5], 4.2, [0, 0], [0], [0, 0])


def test_soft_start_times_nan_fails():
    time, current, enable = soft_start(25e-6, 14e-6)
    current[100] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.soft_start_times(time, current, enable, 1e-6, 5.0)


def test_soft_start_fit_nan_fails():
    with pytest.raises(MeasureError, match="not finite"):
        model.soft_start_fit([(1.0, 30e-6), (0.4, math.nan), (0.2, 90e-6)])


# charge-cycle figures from block runs

CYCLE_SWEEP = os.path.join(os.path.dirname(__file__), "cases", "model_cycle_cell_sweep.dat")


def cell_sweep():
    table = read_table(CYCLE_SWEEP)
    time, bat = column(table, "time_s"), column(table, "bat_v")
    return (time, bat, column(table, "pre_v"), 5.0), (time, bat, column(table, "rch_v"), 5.0)


def test_cell_thresholds_written_case():
    pre, rch = cell_sweep()
    values = model.cell_thresholds(1.2, pre, rch)
    assert values["pre_fall_v"] == pytest.approx(2.50, abs=1e-9)
    assert values["pre_rise_v"] == pytest.approx(2.60, abs=1e-9)
    assert values["rch_fall_v"] == pytest.approx(4.10, abs=1e-9)
    assert values["rch_hysteresis_v"] == pytest.approx(0.02, abs=1e-9)


def test_cell_thresholds_referred_to_the_cv_reference():
    pre, rch = cell_sweep()
    values = model.cell_thresholds(1.5, pre, rch)
    assert values["pre_rise_v"] == pytest.approx(2.60 * 1.2 / 1.5, abs=1e-9)
    assert values["rch_hysteresis_v"] == pytest.approx(0.02 * 1.2 / 1.5, abs=1e-9)


def test_cell_thresholds_swapped_flags_differ():
    pre, rch = cell_sweep()
    values = model.cell_thresholds(1.2, rch, pre)
    assert values["pre_rise_v"] == pytest.approx(4.12, abs=1e-9)
    assert values["rch_hysteresis_v"] == pytest.approx(0.10, abs=1e-9)


def test_hysteresis_flag_asserted_at_start():
    time, bat, flag, high = cell_sweep()[0]
    with pytest.raises(MeasureError, match="asserted at the start"):
        model.hysteresis_thresholds(time, bat, np.where(time < 2e-6, 5.0, flag), high)


def test_hysteresis_flag_chatters():
    time, bat, flag, high = cell_sweep()[0]
    chatter = flag.copy()
    chatter[100] = 5.0
    with pytest.raises(MeasureError, match="rises 2"):
        model.hysteresis_thresholds(time, bat, chatter, high)


def test_hysteresis_flag_never_clears():
    time, bat, flag, high = cell_sweep()[0]
    stuck = np.where(time > time[np.argmin(bat)], 5.0, flag)
    with pytest.raises(MeasureError, match="falls 0"):
        model.hysteresis_thresholds(time, bat, stuck, high)


def test_hysteresis_flag_clears_on_the_way_down():
    time, bat, flag, high = cell_sweep()[0]
    pulse = np.where((time < time[np.argmin(bat)]) & (bat > 3.0) & (bat < 3.2), 5.0, 0.0)
    with pytest.raises(MeasureError, match="on the way down"):
        model.hysteresis_thresholds(time, bat, pulse, high)


def test_hysteresis_reversed_fails():
    time, bat, flag, high = cell_sweep()[0]
    with pytest.raises(MeasureError, match="below where it asserts"):
        model.hysteresis_thresholds(time, bat, flag[::-1], high)


def test_hysteresis_sweep_must_turn():
    time, bat, flag, high = cell_sweep()[0]
    with pytest.raises(MeasureError, match="does not fall and rise"):
        model.hysteresis_thresholds(time, time, flag, high)


def test_hysteresis_nan_fails():
    time, bat, flag, high = cell_sweep()[0]
    broken = flag.copy()
    broken[5] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.hysteresis_thresholds(time, bat, broken, high)


def test_precharge_tap_known_answer():
    values = model.precharge_tap([(0.2, 0.2 * 0.2 + 1e-3), (1.0, 0.2 * 1.0 + 1e-3)])
    assert values["pre_tap"] == pytest.approx(0.2, rel=1e-9)
    assert values["pre_offset_v"] == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("points, message", [
    ([(0.2, 0.04)], "at least two"),
    ([(0.2, 0.04), (0.25, 0.05)], "within 0.1 V"),
    ([(0.2, 0.2), (1.0, 1.0)], "outside 0 to 1"),
    ([(0.2, 0.04), (1.0, math.nan)], "not finite"),
])
def test_precharge_tap_bad_points(points, message):
    with pytest.raises(MeasureError, match=message):
        model.precharge_tap(points)


def sense_sweep(vctl, level, width):
    """ISNS from 0.3 V down to 0 V and back in 0.5 mV steps, TERM on a 5 V edge 0.5 mV wide."""
    down = np.linspace(0.3, 0.0, 601)
    sense = np.concatenate([down, down[::-1][1:]])
    time = np.arange(len(sense)) * 1e-6
    threshold = np.where(np.arange(len(sense)) < len(down), level, level + width)
    flag = 5.0 * np.clip((threshold - sense) / 0.5e-3 + 0.5, 0.0, 1.0)
    return vctl, time, sense, flag, 5.0


def test_termination_known_answer():
    sweeps = [sense_sweep(0.2, 0.1 * 0.2 + 0.5e-3, 1e-3), sense_sweep(1.0, 0.1 * 1.0 + 0.5e-3, 2e-3)]
    values = model.termination(sweeps)
    assert values["term_tap"] == pytest.approx(0.1, rel=1e-6)
    assert values["term_offset_v"] == pytest.approx(0.5e-3, rel=1e-4)
    assert values["term_hysteresis_v"] == pytest.approx(1.5e-3, rel=1e-6)


def test_termination_at_a_fifth_is_read_as_a_fifth():
    values = model.termination([sense_sweep(0.2, 0.04, 1e-3), sense_sweep(1.0, 0.2, 1e-3)])
    assert values["term_tap"] == pytest.approx(0.2, rel=1e-6)


def test_termination_one_level_fails():
    with pytest.raises(MeasureError, match="at least two"):
        model.termination([sense_sweep(0.2, 0.02, 1e-3)])


def hold_step(off_s, before=1e-3):
    """HOLD rising at 10 us on 5 V logic, the current falling linearly to zero over off_s."""
    time = np.linspace(0, 40e-6, 4001)
    hold = np.where(time < 10e-6, 0.0, 5.0)
    current = before * np.clip(1.0 - (time - 10e-6) / off_s, 0.0, 1.0)
    return time, hold, current, 5.0


def test_hold_off_time_known_answer():
    time, hold, current, high = hold_step(2e-6)
    rise = 10e-6 - 0.5 * (time[1] - time[0])
    values = model.hold_off_time(time, hold, current, high)
    assert values["hold_off_s"] == pytest.approx(10e-6 + 0.99 * 2e-6 - rise, rel=1e-3)


def test_hold_off_time_scales():
    short = model.hold_off_time(*hold_step(1e-6))["hold_off_s"]
    long = model.hold_off_time(*hold_step(4e-6))["hold_off_s"]
    assert long / short == pytest.approx(4.0, rel=0.02)


def test_hold_current_returns_fails():
    time, hold, current, high = hold_step(2e-6)
    current = np.where(time > 30e-6, 1e-3, current)
    with pytest.raises(MeasureError, match="not off by the end"):
        model.hold_off_time(time, hold, current, high)


def test_hold_without_current_fails():
    time, hold, current, high = hold_step(2e-6, before=0.0)
    with pytest.raises(MeasureError, match="no charge current"):
        model.hold_off_time(time, hold, current, high)


def test_hold_never_rises_fails():
    time, hold, current, high = hold_step(2e-6)
    with pytest.raises(MeasureError, match="no rise"):
        model.hold_off_time(time, hold * 0.0, current, high)


# charge-cycle comparisons

def test_mon_deck_runs_the_mon_bench_on_the_given_models():
    text = model.mon_deck({"header": "/runs/header.spice", "netlist": "/runs/cells.spice"})
    lines = text.splitlines()
    with open(os.path.join(model.BENCHES, "mon.sp")) as handle:
        assert lines[0] == handle.readline().rstrip("\n")
    assert lines[1:3] == ['.include "/runs/header.spice"', '.include "/runs/cells.spice"']
    includes = [line.split('"')[1] for line in lines[3:] if line.lower().startswith(".include")]
    assert includes and all(os.path.isabs(path) and os.path.isfile(path) for path in includes)
    assert "tran" in text and text.rstrip().endswith(".end")


def test_mon_deck_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BENCHES", str(tmp_path))
    with pytest.raises(model.BenchError, match="no such deck"):
        model.mon_deck({"header": "h", "netlist": "n"})


def linear_cell(threshold):
    """A cell whose current falls 1 mA/V from 100 uA at 3.0 V, with TERM below threshold amperes."""
    def probe(bat):
        current = 100e-6 - 1e-3 * (bat - 3.0)
        return current < threshold, current
    return probe


@pytest.mark.parametrize("threshold", [50e-6, 20e-6])
def test_term_threshold_known_answer(threshold):
    found = model.term_threshold(linear_cell(threshold), 3.0, 3.1, 24)
    assert found == pytest.approx(threshold, abs=1e-9)
    assert found < threshold


def test_term_threshold_asserted_at_the_start_fails():
    with pytest.raises(MeasureError, match="already asserted"):
        model.term_threshold(linear_cell(200e-6), 3.0, 3.1, 24)


def test_term_threshold_never_asserted_fails():
    with pytest.raises(MeasureError, match="not asserted"):
        model.term_threshold(linear_cell(-1.0), 3.0, 3.1, 24)


def test_model_probe_keeps_term_clear_until_the_threshold(tmp_path):
    path = str(tmp_path / "chg_model.params")
    values = typical_case()
    model.write_parameters(path, values, "tt")
    image = model.compile_model(str(tmp_path))
    log = str(tmp_path / "model_point.log")
    pins = {"vin": 5.0, "vctl": 0.2, "vref": 0.9, "vdd18": 1.8, "range": 0, "bat": 3.0}
    current, term = model.run_model(image, path, pins, log, names=("ibat_a", "term"))
    assert term == 0 and current == pytest.approx(0.5e-3, rel=0.02)

    def probe(bat):
        found, flag = model.run_model(image, path, dict(pins, probe_bat=bat), log,
                                      names=("probe_ibat_a", "probe_term"))
        return flag == 1, found

    # the sense voltage falls below a tenth of VCTL: 500 x 20 mV over R_SET, less the divider
    sense = values["term_tap"] * 0.2 + values["term_offset_v"]
    expected = 500 * sense / values["rset_ohm"] * (1 + values["copy_error_low"]) - values["cv_divider_a"]
    assert model.term_threshold(probe, 3.0, 3.3, 20) == pytest.approx(expected, rel=0.02)
