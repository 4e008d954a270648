import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# tables

def test_read_table_columns(tmp_path):
    write_table(tmp_path / "t.dat", {"time": np.array([0, 1, 2.0]), "v": np.array([3, 4, 5.0])})
    table = measure.read_table(str(tmp_path / "t.dat"))
    assert list(table["v"]) == [3, 4, 5]


def test_read_table_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "none.dat"))


def test_read_table_garbled():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_table(os.path.join(CASES, "garbled_table.dat"))


def test_read_table_ragged():
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_table(os.path.join(CASES, "ragged_table.dat"))


def test_read_table_header_only(tmp_path):
    (tmp_path / "t.dat").write_text("time v\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "t.dat"))


def test_missing_column():
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.column({"time": np.zeros(2)}, "vbat")


# waveforms

def test_crossing_rise_and_fall():
    time = np.linspace(0, 4, 401)
    value = np.sin(math.pi * time / 2)  # up through 0.5 at 1/3, down at 5/3
    assert measure.crossing(time, value, 0.5, "rise") == pytest.approx(1 / 3, abs=1e-3)
    assert measure.crossing(time, value, 0.5, "fall") == pytest.approx(5 / 3, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, value, 0.5, "rise", after=2.0)


def test_crossing_none():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, time, 2.0, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, time, 0.5, "fall")


def test_window_mean_of_ramp():
    time = np.linspace(0, 10, 101)
    assert measure.window_mean(time, 2 * time, 2, 4) == pytest.approx(6.0, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 5, 11)


def test_settle_time_exponential():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 20001)
    value = 1 - np.exp(-time / tau)
    assert measure.settle_time(time, value, 1.0, 0.02, 0.0) == pytest.approx(tau * math.log(50), rel=1e-3)
    assert measure.settle_time(time, value, 1.0, 0.05, 0.0) == pytest.approx(tau * math.log(20), rel=1e-3)


def test_settle_time_never():
    time = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, time, 2.0, 0.05, 0.0)


def test_edges():
    time = np.linspace(0, 10, 1001)
    square = np.where((time > 2) & (time < 6), 1.0, 0.0)
    assert measure.first_edge(time, square, 0.5) == pytest.approx(2.0, abs=0.011)
    assert measure.last_edge(time, square, 0.5) == pytest.approx(6.0, abs=0.011)


# loop gain

def test_loop_gain_from_injections():
    frequency = np.logspace(1, 6, 6)
    gain = 1000 / (1 + 1j * frequency / 100)
    driver = 2e3 * (1 + 1j * frequency / 1e4)
    load = 50e3 / (1 + 1j * frequency / 3e3)
    expected = gain * load / (load + driver)
    voltage_ratio = gain + driver / load
    current_ratio = (1 + gain) * load / driver
    found = measure.loop_gain(voltage_ratio.real, voltage_ratio.imag, current_ratio.real, current_ratio.imag)
    assert np.allclose(found, expected, rtol=1e-9)


def two_pole_margin(dc_gain, first, second):
    # crossover by bisection on |T| = 1, then the phase in closed form
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = dc_gain / math.hypot(1, middle / first) / math.hypot(1, middle / second)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


@pytest.mark.parametrize("dc_gain", [1000.0, 500.0, 4000.0])
def test_phase_margin_two_poles(dc_gain):
    frequency = np.logspace(0, 8, 801)
    gain = dc_gain / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e5))
    expected = two_pole_margin(dc_gain, 100, 1e5)
    assert measure.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.3)


def test_phase_margin_factor_of_two_moves_it():
    frequency = np.logspace(0, 8, 801)
    base = 1000 / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e5))
    assert measure.phase_margin(frequency, base) - measure.phase_margin(frequency, 2 * base) > 8


def test_phase_margin_wrong_sign():
    frequency = np.logspace(0, 8, 81)
    gain = -1000 / (1 + 1j * frequency / 100)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.phase_margin(frequency, gain)


def test_phase_margin_no_crossing():
    frequency = np.logspace(0, 3, 31)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 1000 / (1 + 1j * frequency / 1e6))


def loop_table(path, dc_gain):
    frequency = np.logspace(0, 8, 401)
    gain = dc_gain / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e5))
    # a stiff driver: the voltage ratio carries the loop, the current ratio is large
    voltage = gain
    current = np.full_like(gain, 1e12)
    write_table(str(path) + "_voltage.dat", {"frequency": frequency, "tvre": voltage.real, "tvim": voltage.imag})
    write_table(str(path) + "_current.dat", {"frequency": frequency, "tire": current.real, "tiim": current.imag})


def test_stability_every_case_in_both_orders(tmp_path):
    for loop in ("cc", "cv", "eq"):
        loop_table(tmp_path / f"loop_{loop}_a", 1000.0)
        loop_table(tmp_path / f"loop_{loop}_b", 8000.0)
    figures = measure.stability(str(tmp_path))
    expected = sorted([two_pole_margin(1000.0, 100, 1e5), two_pole_margin(8000.0, 100, 1e5)], reverse=True)
    assert figures["cc_pm_deg"] == pytest.approx(expected, abs=0.5)
    for loop in ("cc", "cv", "eq"):
        loop_table(tmp_path / f"loop_{loop}_a", 8000.0)
        loop_table(tmp_path / f"loop_{loop}_b", 1000.0)
    assert measure.stability(str(tmp_path))["eq_pm_deg"] == pytest.approx(expected[::-1], abs=0.5)


def test_stability_uncrossed_case_listed_apart(tmp_path):
    for loop in ("cc", "cv", "eq"):
        loop_table(tmp_path / f"loop_{loop}_a", 1000.0)
    loop_table(tmp_path / "loop_cv_b", 0.5)
    figures = measure.stability(str(tmp_path))
    assert figures["cv_pm_deg"] == pytest.approx([two_pole_margin(1000.0, 100, 1e5)], abs=0.5)
    assert figures["cv_uncrossed_gain"] == pytest.approx([0.5], rel=0.01)
    assert "cc_uncrossed_gain" not in figures


def test_stability_uncrossed_wrong_sign(tmp_path):
    for loop in ("cc", "cv", "eq"):
        loop_table(tmp_path / f"loop_{loop}_a", 1000.0)
    loop_table(tmp_path / "loop_cv_b", -0.5)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.stability(str(tmp_path))


def test_stability_no_case_crosses(tmp_path):
    for loop in ("cc", "cv", "eq"):
        loop_table(tmp_path / f"loop_{loop}_a", 0.5 if loop == "eq" else 1000.0)
    with pytest.raises(measure.MeasureError, match="eq"):
        measure.stability(str(tmp_path))


def test_stability_missing_current_table(tmp_path):
    for loop in ("cc", "cv", "eq"):
        loop_table(tmp_path / f"loop_{loop}_a", 1000.0)
    os.remove(tmp_path / "loop_cv_a_current.dat")
    with pytest.raises(measure.MeasureError):
        measure.stability(str(tmp_path))


def test_stability_missing_loop(tmp_path):
    loop_table(tmp_path / "loop_cc_a", 1000.0)
    with pytest.raises(measure.MeasureError, match="cv"):
        measure.stability(str(tmp_path))


# bench figures on synthetic runs

def test_moving_mean_removes_ripple_and_keeps_level():
    time = np.linspace(0, 20e-6, 200001)
    value = 2.0 + np.sin(2 * np.pi * time / 0.1e-6)
    grid, mean = measure.moving_mean(time, value, 1e-6)
    assert np.max(np.abs(mean - 2.0)) < 0.02
    assert grid[0] > 0 and grid[-1] < 20e-6


def test_moving_mean_step_keeps_its_time():
    time = np.linspace(0, 20e-6, 20001)
    value = np.where(time < 8e-6, 0.0, 1.0)
    grid, mean = measure.moving_mean(time, value, 1e-6)
    assert measure.crossing(grid, mean, 0.5, "rise") == pytest.approx(8e-6, abs=0.06e-6)


def test_moving_mean_short_run():
    with pytest.raises(measure.MeasureError):
        measure.moving_mean(np.linspace(0, 1e-6, 11), np.zeros(11), 1e-6)


def synthetic_charge(path, current=1.02e-3, ideal=1e-3, hold=4.2, ripple=0.0):
    time = np.linspace(0, 120e-6, 120001)
    pulses = np.where((time > 2e-6) & (time < 110e-6) & (np.floor(time / 74e-9) % 2 == 0), 5.0, 0.0)
    ibat = np.where(time < 10e-6, 0.0, current * (1 - np.exp(-(time - 10e-6) / 2e-6)))
    taper = time > 70e-6
    ibat = np.where(taper, current * np.exp(-(time - 70e-6) / 5e-6), ibat)
    ibat = ibat * (1 + ripple * np.sin(2 * np.pi * time / 74e-9))
    vbat = np.where(taper, hold - 0.01 * np.exp(-(time - 70e-6) / 2e-6), hold - 0.01 - 1e-3 * (70e-6 - time) / 1e-6)
    write_table(path, {"time": time, "vbat": vbat, "ibat": ibat, "ideal": np.full_like(time, ideal), "vg1": pulses})


def test_charge_known_error(tmp_path):
    synthetic_charge(tmp_path / "charge.dat")
    figures = measure.charge(str(tmp_path))
    assert figures["cc_error_pct"] == pytest.approx(2.0, abs=0.1)
    assert figures["vbat_cv_v"] == pytest.approx(4.2, abs=1e-3)
    # taper through 90% at 70 + 5 ln(1/0.9) us and pulses stop at 110 us; settled within 2% at
    # 10 + 2 ln 50 us, cc read up to 5 us before the current falls through 98%
    taper = 70 + 5 * math.log(1 / 0.9)
    leaves = 70 + 5 * math.log(1 / 0.98)
    assert figures["cv_us"] == pytest.approx(110 - taper, abs=0.2)
    assert figures["cc_us"] == pytest.approx(leaves - 5 - (10 + 2 * math.log(50)), abs=0.2)
    # the first pulse edge is at 2 us, so the soft start is the settling time less 2 us
    assert figures["soft_start_us"] == pytest.approx(10 + 2 * math.log(50) - 2, abs=0.2)


def test_charge_never_tapers(tmp_path):
    time = np.linspace(0, 120e-6, 12001)
    pulses = np.where((time > 2e-6) & (time < 110e-6) & (np.floor(time / 74e-9) % 2 == 0), 5.0, 0.0)
    ibat = np.where(time < 10e-6, 0.0, 1e-3 * (1 - np.exp(-(time - 10e-6) / 2e-6)))
    ibat = np.where(time > 111e-6, 0.0, ibat)
    vbat = 4.15 + 0.001 * time / 1e-6
    write_table(tmp_path / "charge.dat", {"time": time, "vbat": vbat, "ibat": ibat,
                                          "ideal": np.full_like(time, 1e-3), "vg1": pulses})
    with pytest.raises(measure.MeasureError, match="cv"):
        measure.charge(str(tmp_path))


def test_charge_ripple_makes_no_taper(tmp_path):
    synthetic_charge(tmp_path / "charge.dat", ripple=0.005)
    figures = measure.charge(str(tmp_path))
    assert figures["cv_us"] == pytest.approx(110 - 70 - 5 * math.log(1 / 0.9), abs=0.2)
    assert figures["cc_error_pct"] == pytest.approx(2.0, abs=0.1)


def test_charge_low_current_sign(tmp_path):
    synthetic_charge(tmp_path / "charge.dat", current=0.5e-3)
    assert measure.charge(str(tmp_path))["cc_error_pct"] == pytest.approx(-50.0, abs=0.5)


def test_charge_missing_table(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.charge(str(tmp_path))


def synthetic_link(path, release=0.4e-6, pulloff=10e-6):
    time = np.linspace(0, 120e-6, 60001)
    bursts = [(5e-6, 25e-6), (60e-6, 80e-6)]
    pulses = np.zeros_like(time)
    enable = np.zeros_like(time)
    gap = np.full_like(time, 1.5)
    for begin, end in bursts:
        inside = (time >= begin) & (time < end)
        pulses = np.where(inside & (np.floor((time - begin) / 37e-9) % 2 == 0), 5.0, pulses)
        enable = np.where((time >= begin + release) & (time < end + pulloff), 5.0, enable)
    gap = np.where(enable > 0, 1.5, 0.0)
    vhi = np.full_like(time, 5.0)
    write_table(path, {"time": time, "vg1": pulses, "en": enable, "vin": vhi, "vhi": vhi,
                       "ga": vhi - gap, "gb": vhi - gap})


def test_link_known_times(tmp_path):
    synthetic_link(tmp_path / "link.dat", release=0.4e-6, pulloff=10e-6)
    figures = measure.link(str(tmp_path))
    assert figures["release_us"] == pytest.approx([0.4, 0.4], abs=0.02)
    assert figures["pulloff_us"] == pytest.approx([10.0, 10.0], abs=0.1)


def test_link_pulloff_is_not_release(tmp_path):
    synthetic_link(tmp_path / "link.dat", release=0.8e-6, pulloff=25e-6)
    figures = measure.link(str(tmp_path))
    assert figures["release_us"][0] == pytest.approx(0.8, abs=0.02)
    assert figures["pulloff_us"][0] == pytest.approx(25.0, abs=0.1)


def test_link_no_pulses(tmp_path):
    time = np.linspace(0, 1e-5, 11)
    flat = np.zeros_like(time)
    write_table(tmp_path / "link.dat", {"time": time, "vg1": flat, "en": flat, "vin": flat + 5,
                                        "vhi": flat + 5, "ga": flat + 5, "gb": flat + 5})
    with pytest.raises(measure.MeasureError):
        measure.link(str(tmp_path))


def startup_table(path, enables, tau):
    """EN high over each (on, off) window with VIN at 5 V, bias settling with time constant tau[i]."""
    time = np.linspace(0, 300e-6, 30001)
    vin = np.full_like(time, 5.0)
    en = np.zeros_like(time)
    bias = np.zeros_like(time)
    for (on, off), constant in zip(enables, tau):
        inside = (time >= on) & (time < off)
        en[inside] = 5.0
        bias[inside] = 1e-6 * (1 - np.exp(-(time[inside] - on) / constant))
    write_table(path / "startup.dat", {"time": time, "bias": bias, "en": en, "vin": vin})


def test_startup_known_settling(tmp_path):
    startup_table(tmp_path, [(20e-6, 120e-6)], [2e-6])
    assert measure.startup(str(tmp_path))["settle_us"] == pytest.approx([2 * math.log(20)], rel=0.01)


def test_startup_times_each_enable_in_order(tmp_path):
    # slower second start, then the same starts swapped
    startup_table(tmp_path, [(20e-6, 120e-6), (200e-6, 290e-6)], [1e-6, 3e-6])
    assert measure.startup(str(tmp_path))["settle_us"] == pytest.approx(
        [math.log(20), 3 * math.log(20)], rel=0.01)
    startup_table(tmp_path, [(20e-6, 120e-6), (200e-6, 290e-6)], [3e-6, 1e-6])
    assert measure.startup(str(tmp_path))["settle_us"] == pytest.approx(
        [3 * math.log(20), math.log(20)], rel=0.01)


def test_startup_timed_from_the_edge_not_the_run_start(tmp_path):
    startup_table(tmp_path, [(150e-6, 290e-6)], [2e-6])
    assert measure.startup(str(tmp_path))["settle_us"] == pytest.approx([2 * math.log(20)], rel=0.01)


def test_startup_already_running(tmp_path):
    time = np.linspace(0, 200e-6, 20001)
    en = np.where(time > 50e-6, 5.0, 0.0)
    write_table(tmp_path / "startup.dat", {"time": time, "bias": np.full_like(time, 1e-6),
                                           "en": en, "vin": np.full_like(time, 5.0)})
    with pytest.raises(measure.MeasureError, match="already running"):
        measure.startup(str(tmp_path))


def test_startup_never_enabled(tmp_path):
    time = np.linspace(0, 200e-6, 2001)
    write_table(tmp_path / "startup.dat", {"time": time, "bias": np.zeros_like(time),
                                           "en": np.zeros_like(time), "vin": np.full_like(time, 5.0)})
    with pytest.raises(measure.MeasureError, match="never rises"):
        measure.startup(str(tmp_path))


def test_startup_missing_column(tmp_path):
    time = np.linspace(0, 200e-6, 2001)
    write_table(tmp_path / "startup.dat", {"time": time, "bias": np.zeros_like(time),
                                           "rampend": np.full_like(time, 100e-6)})
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.startup(str(tmp_path))


def cv_search(folder, current_of, halvings=10, cell=1.0):
    """Points of the bench's search, in the order it visits them, the cell behind its resistance."""
    levels = [4.10, 4.30]
    low, high = 4.10, 4.30
    for _ in range(halvings):
        level = round((low + high) / 2, 5)
        levels.append(level)
        if current_of(level) > 1e-3:
            low = level
        else:
            high = level
    source = np.array(levels)
    current = np.array([current_of(level) for level in levels])
    write_table(folder / "cv_search.dat", {"vin": np.full_like(source, 4.5), "source": source,
                                           "vbat": source + cell * current, "ibat": current})


def cv_knee(source, middle=4.1978):
    return float(np.clip(1e-3 - (source - middle) * 0.2, 0, 2e-3))


def test_cv_crossing(tmp_path):
    # the knee crosses 1 mA at a source of 4.1978 V, where the cell behind 1 ohm sits 1 mV higher
    cv_search(tmp_path, cv_knee)
    assert measure.cv(str(tmp_path))["vbat_v"] == pytest.approx(4.1988, abs=2e-5)


def test_cv_crossing_on_a_point(tmp_path):
    # the first halving lands on the crossing itself
    cv_search(tmp_path, lambda source: cv_knee(source, 4.2))
    assert measure.cv(str(tmp_path))["vbat_v"] == pytest.approx(4.201, abs=2e-5)


def test_cv_crossing_any_order(tmp_path):
    cv_search(tmp_path, cv_knee)
    lines = (tmp_path / "cv_search.dat").read_text().splitlines()
    for rows in (lines[1:][::-1], lines[1:][1::2] + lines[1:][::2]):
        (tmp_path / "cv_search.dat").write_text("\n".join([lines[0]] + rows) + "\n")
        assert measure.cv(str(tmp_path))["vbat_v"] == pytest.approx(4.1988, abs=2e-5)


def test_cv_current_that_never_falls(tmp_path):
    # a cv loop that keeps 1.5 mA flowing above the cv point has no 1 mA crossing
    cv_search(tmp_path, lambda source: 2e-3 if source < 4.2 else 1.5e-3)
    with pytest.raises(measure.MeasureError, match="not down through 1 mA"):
        measure.cv(str(tmp_path))


def test_cv_current_already_low(tmp_path):
    cv_search(tmp_path, lambda source: 0.5e-3)
    with pytest.raises(measure.MeasureError, match="not down through 1 mA"):
        measure.cv(str(tmp_path))


def test_cv_search_too_coarse(tmp_path):
    # two halvings leave 50 mV between the points either side of the crossing
    cv_search(tmp_path, cv_knee, halvings=2)
    with pytest.raises(measure.MeasureError, match="apart"):
        measure.cv(str(tmp_path))


def test_cv_lowest_point_off_is_set_aside(tmp_path):
    # the operating point from scratch at 4.10 V found the second solution, 2.2 uA out of the cell
    cv_search(tmp_path, lambda source: -2.2e-6 if source == 4.1 else cv_knee(source))
    assert measure.cv(str(tmp_path))["vbat_v"] == pytest.approx(4.1988, abs=2e-5)


def test_cv_current_rising_again_fails(tmp_path):
    write_table(tmp_path / "cv_search.dat", {"vin": np.full(5, 4.5), "source": [4.1, 4.15, 4.2, 4.2001, 4.3],
                                             "vbat": [4.1, 4.15, 4.2, 4.2001, 4.3],
                                             "ibat": [2e-3, 0.5e-3, 1.5e-3, 0.2e-3, -1.5e-6]})
    with pytest.raises(measure.MeasureError, match="rises above 1 mA again"):
        measure.cv(str(tmp_path))


def test_cv_off_point_without_charge_above_fails(tmp_path):
    # an off lowest point is set aside only when the next point charges
    cv_search(tmp_path, lambda source: -2.2e-6 if source < 4.16 else cv_knee(source, 4.25) * 0.4)
    with pytest.raises(measure.MeasureError, match="not down through 1 mA"):
        measure.cv(str(tmp_path))


def test_cv_missing_search(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such table"):
        measure.cv(str(tmp_path))


def test_cv_missing_source_column(tmp_path):
    levels = np.linspace(4.1, 4.3, 12)
    write_table(tmp_path / "cv_search.dat", {"vbat": levels, "ibat": [cv_knee(v) for v in levels]})
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.cv(str(tmp_path))


def test_main_fails_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["charge"]) == 2


def reverse_table(path, low, static):
    time = np.linspace(0, 255e-6, 2551)
    vin = np.interp(time, [0, 40e-6, 45e-6, 85e-6, 95e-6, 135e-6, 255e-6], [3.0, 3.0, 3.6, 3.6, 4.3, 4.3, 3.7])
    current = np.where(time < 41e-6, low, np.where(time < 86e-6, static, np.where(vin > 4.05, -1e-3, 50e-9)))
    write_table(path / "reverse.dat", {"time": time, "vin": vin, "vbat": np.full_like(time, 4.0),
                                       "ibatout": current, "lowend": np.full_like(time, 40e-6),
                                       "staticend": np.full_like(time, 85e-6)})


def test_reverse_known_currents(tmp_path):
    reverse_table(tmp_path, 300e-9, 200e-9)
    figures = measure.reverse(str(tmp_path))
    assert figures["static_na"] == pytest.approx([300, 200], rel=1e-3)
    assert figures["sweep_na"] == pytest.approx(50, rel=0.05)
    reverse_table(tmp_path, 200e-9, 300e-9)
    assert measure.reverse(str(tmp_path))["static_na"] == pytest.approx([200, 300], rel=1e-3)


def test_reverse_without_low_hold(tmp_path):
    time = np.linspace(0, 100e-6, 101)
    write_table(tmp_path / "reverse.dat", {"time": time, "vin": np.full_like(time, 3.6),
                                           "vbat": np.full_like(time, 4.0), "ibatout": np.zeros_like(time),
                                           "staticend": np.full_like(time, 40e-6)})
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.reverse(str(tmp_path))


def test_reverse_without_crossing(tmp_path):
    time = np.linspace(0, 100e-6, 101)
    write_table(tmp_path / "reverse.dat", {"time": time, "vin": np.full_like(time, 4.3),
                                           "vbat": np.full_like(time, 4.0), "ibatout": np.zeros_like(time),
                                           "lowend": np.full_like(time, 20e-6),
                                           "staticend": np.full_like(time, 40e-6)})
    with pytest.raises(measure.MeasureError):
        measure.reverse(str(tmp_path))


def test_well_picks_either_rail(tmp_path):
    time = np.linspace(0, 1, 11)
    rail = np.full_like(time, 4.2)
    vin = rail.copy()
    vin[3] = 4.35
    write_table(tmp_path / "well_a.dat", {"time": time, "vin": vin, "vbat": rail - 1, "vhi": rail})
    bat = rail.copy()
    bat[7] = 4.45
    write_table(tmp_path / "well_b.dat", {"time": time, "vin": rail - 1, "vbat": bat, "vhi": rail})
    assert measure.well(str(tmp_path))["forward_v"] == pytest.approx([0.15, 0.25], abs=1e-9)


def staircase(path, drains, step=20e-6, tau=0.3e-6, cell=4.2, top=None):
    # input levels 0 V up to the cell and back, each edge followed by a 5 uA capacitive spike
    count = len(drains)
    top = cell if top is None else top
    half = count // 2
    levels = np.concatenate([np.linspace(0, top, half + 1), np.linspace(top, 0, half + 1)[1:]])[:count]
    time = np.linspace(0, count * step, count * 400 + 1)
    # each edge starts just after the end of the step before it, as in the deck
    index = np.clip(np.floor((time - 1e-9) / step).astype(int), 0, count - 1)
    since = time - index * step
    vin = levels[index]
    current = np.asarray(drains)[index] + np.where(index > 0, 5e-6 * np.exp(-since / tau), 0.0)
    write_table(path, {"time": time, "vin": vin, "vbat": np.full_like(time, cell), "ibat": current,
                       "step": np.full_like(time, step)})
    return levels


def test_drain_sweep_reads_the_held_current(tmp_path):
    drains = np.full(9, 20e-9)
    drains[3] = 250e-9
    levels = staircase(tmp_path / "drain_sweep.dat", drains)
    figures = measure.drain_sweep(str(tmp_path))
    assert figures["ibat_na"] == pytest.approx(250, abs=0.5)
    assert figures["vin_worst_v"] == pytest.approx(levels[3], abs=1e-6)
    assert figures["step_vin_v"] == pytest.approx(list(levels), abs=1e-6)
    assert figures["step_na"] == pytest.approx(list(1e9 * drains), abs=0.5)


@pytest.mark.parametrize("worst", [0, 8])
def test_drain_sweep_worst_at_either_end(tmp_path, worst):
    drains = np.linspace(40e-9, 120e-9, 9)[::1 if worst == 8 else -1]
    staircase(tmp_path / "drain_sweep.dat", drains)
    assert measure.drain_sweep(str(tmp_path))["ibat_na"] == pytest.approx(120, abs=0.5)


def test_drain_sweep_capacitive_current_still_flowing(tmp_path):
    staircase(tmp_path / "drain_sweep.dat", np.full(9, 20e-9), tau=4e-6)
    with pytest.raises(measure.MeasureError, match="settled"):
        measure.drain_sweep(str(tmp_path))


def test_drain_sweep_short_of_the_cell(tmp_path):
    staircase(tmp_path / "drain_sweep.dat", np.full(9, 20e-9), top=3.0)
    with pytest.raises(measure.MeasureError, match="cell"):
        measure.drain_sweep(str(tmp_path))


def test_drain_sweep_input_not_held(tmp_path):
    staircase(tmp_path / "drain_sweep.dat", np.full(9, 20e-9))
    table = measure.read_table(str(tmp_path / "drain_sweep.dat"))
    time = table["time"]
    table["vin"] += np.where((time > 98e-6) & (time < 100e-6), 0.1, 0.0)
    write_table(tmp_path / "drain_sweep.dat", table)
    with pytest.raises(measure.MeasureError, match="not held at the end of step 5"):
        measure.drain_sweep(str(tmp_path))


def test_drain_sweep_missing_column(tmp_path):
    time = np.linspace(0, 40e-6, 101)
    write_table(tmp_path / "drain_sweep.dat", {"time": time, "vin": np.zeros_like(time),
                                               "ibat": np.zeros_like(time), "step": np.full_like(time, 20e-6)})
    with pytest.raises(measure.MeasureError, match="vbat"):
        measure.drain_sweep(str(tmp_path))


def full_enable_table(path, current_of, stop=80e-6):
    time = np.linspace(0, stop, 8001)
    pulses = np.where((time > 2e-6) & (np.mod(time - 2e-6, 74e-9) < 37e-9), 5.0, 0.0)
    write_table(path / "full_enable.dat", {"time": time, "ibat": current_of(time), "vg1": pulses})


def test_full_enable_known_currents(tmp_path):
    # 2 uA for 2 us from the first pulse, then 0.3 uA
    full_enable_table(tmp_path, lambda time: np.where(time < 2e-6, 0.0,
                                                      np.where(time < 4e-6, 2e-6, 0.3e-6)))
    figures = measure.full_enable(str(tmp_path))
    assert figures["mean_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["peak_ua"] == pytest.approx(2.0, rel=0.02)


def test_full_enable_current_before_the_pulses_is_left_out(tmp_path):
    full_enable_table(tmp_path, lambda time: np.where(time < 1.5e-6, 50e-6, 0.1e-6))
    figures = measure.full_enable(str(tmp_path))
    assert figures["peak_ua"] == pytest.approx(0.1, rel=1e-3)


def test_full_enable_discharge_keeps_its_sign(tmp_path):
    full_enable_table(tmp_path, lambda time: np.full_like(time, -0.5e-6))
    assert measure.full_enable(str(tmp_path))["mean_ua"] == pytest.approx(-0.5, rel=1e-3)


def test_full_enable_short_run(tmp_path):
    full_enable_table(tmp_path, lambda time: np.zeros_like(time), stop=10e-6)
    with pytest.raises(measure.MeasureError, match="20 us"):
        measure.full_enable(str(tmp_path))


def test_full_enable_missing_table(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such table"):
        measure.full_enable(str(tmp_path))


# range: loss of the logic supply

def range_table(path, settle, final=2.5e-3, end=115e-6):
    """10 mA until the supply falls at 70 us, then an exponential approach to final with time
    constant settle; VDDOK falls 20 ns after the supply, and rises again at 1.2 V of the ramp
    from 0 V at 90 us to 1.8 V at 110 us."""
    time = np.linspace(0, end, 115001)
    supply = np.interp(time, [0, 70e-6, 70.1e-6, 90e-6, 110e-6, 200e-6], [1.8, 1.8, 0, 0, 1.8, 1.8])
    after = np.clip(time - 70.05e-6, 0, None)
    current = np.where(time < 70.05e-6, 10e-3, final + (10e-3 - final) * np.exp(-after / settle))
    good = np.where((time < 70.07e-6) | (time > 90e-6 + 20e-6 * 1.2 / 1.8), 5.0, 0.0)
    write_table(path / "range.dat", {"time": time, "ibat": current, "vdd18": supply, "vddok": good})


def test_range_known_settling(tmp_path):
    # 10 mA falls towards 2.5 mA with 1 us; it passes 3 mA after ln(7.5/0.5) = 2.708 us
    range_table(tmp_path, 1e-6)
    figures = measure.range_loss(str(tmp_path))
    assert figures["vdd18_loss_us"] == pytest.approx(math.log(15), abs=0.01)
    assert figures["ibat_before_ma"] == pytest.approx(10, rel=1e-6)
    assert figures["ibat_after_ma"] == pytest.approx(2.5, rel=1e-3)
    assert figures["vddok_fall_us"] == pytest.approx(0.02, abs=0.002)
    assert figures["vddok_on_v"] == pytest.approx(1.2, abs=0.005)


def test_range_slow_return_is_longer(tmp_path):
    range_table(tmp_path, 2e-6)
    assert measure.range_loss(str(tmp_path))["vdd18_loss_us"] == pytest.approx(2 * math.log(15), abs=0.01)


def test_range_kept_high_reads_the_whole_window(tmp_path):
    range_table(tmp_path, 1e-6, final=10e-3)
    assert measure.range_loss(str(tmp_path))["vdd18_loss_us"] == pytest.approx(20, abs=0.01)


def test_range_current_lost_fails(tmp_path):
    # a charger that turns off is not back on the low range
    range_table(tmp_path, 1e-6, final=0.0)
    with pytest.raises(measure.MeasureError, match="below the low range"):
        measure.range_loss(str(tmp_path))


def test_range_short_run_fails(tmp_path):
    range_table(tmp_path, 1e-6, end=85e-6)
    with pytest.raises(measure.MeasureError, match="less than 20 us"):
        measure.range_loss(str(tmp_path))


def test_range_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such table"):
        measure.range_loss(str(tmp_path))


# charge-cycle comparators

def comparator_ramp(path, name, low, high, out_at, back_at, asserted_below, sweep="vbat", supply=5.0,
                    extra=None):
    """A triangular ramp of the sweep from low to high and back (or high to low and back when low >
    high), with an output that is asserted below a level: out_at on the way out, back_at on the way
    back."""
    time = np.linspace(0, 430e-6, 861)
    ramp = np.interp(time, [0, 20e-6, 220e-6, 230e-6, 430e-6], [0, 0, 1, 1, 0])
    value = low + (high - low) * ramp
    level = np.where(np.arange(len(time)) <= np.argmax(ramp), out_at, back_at)
    asserted = value < level if asserted_below else value > level
    columns = {"time": time, sweep: value, name: np.where(asserted, supply, 0.0),
               "input": np.full_like(time, supply), "ramp": abs(high - low) * ramp}
    columns.update(extra(value) if extra else {})
    return columns


def mon_tables(folder, pre=(2.61, 2.51), rch=(4.095, 4.115), term_low=(0.095, 0.11),
               term_high=(0.098, 0.104)):
    write_table(folder / "mon_pre.dat", comparator_ramp(folder, "pre", 2.35, 2.80, *pre, True))
    write_table(folder / "mon_rch.dat", comparator_ramp(folder, "rch", 4.18, 4.03, *rch, True))
    for case, setting, (assert_share, release_share) in (("low", 0.5e-3, term_low), ("high", 10e-3, term_high)):
        write_table(folder / f"mon_term_{case}.dat", comparator_ramp(
            folder, "term", 0.25 * setting, 0.03 * setting, assert_share * setting,
            release_share * setting, True, sweep="ibat",
            extra=lambda value, setting=setting: {"iset": np.full_like(value, setting)}))


def test_mon_known_thresholds(tmp_path):
    mon_tables(tmp_path)
    figures = measure.mon(str(tmp_path))
    assert figures["precharge_rise_v"] == pytest.approx(2.61, abs=1e-3)
    assert figures["precharge_fall_v"] == pytest.approx(2.51, abs=1e-3)
    assert figures["precharge_hysteresis_mv"] == pytest.approx(100, abs=2)
    assert figures["recharge_fall_v"] == pytest.approx(4.095, abs=1e-3)
    assert figures["recharge_rise_v"] == pytest.approx(4.115, abs=1e-3)
    assert figures["term_low_error_pct"] == pytest.approx(-5, abs=0.5)
    assert figures["term_low_ua"] == pytest.approx(47.5, abs=0.3)
    assert figures["term_low_release_pct"] == pytest.approx(10, abs=0.5)
    assert figures["term_high_error_pct"] == pytest.approx(-2, abs=0.5)
    assert figures["term_high_release_pct"] == pytest.approx(4, abs=0.5)


def test_mon_edges_are_not_swapped(tmp_path):
    # the rising threshold lies above the falling one in both orders of the two edges
    mon_tables(tmp_path, pre=(2.51, 2.61), rch=(4.115, 4.095))
    figures = measure.mon(str(tmp_path))
    assert figures["precharge_rise_v"] == pytest.approx(2.51, abs=1e-3)
    assert figures["precharge_fall_v"] == pytest.approx(2.61, abs=1e-3)
    assert figures["recharge_fall_v"] == pytest.approx(4.115, abs=1e-3)
    assert figures["recharge_rise_v"] == pytest.approx(4.095, abs=1e-3)


def test_mon_term_scales_with_the_set_current(tmp_path):
    mon_tables(tmp_path, term_low=(0.05, 0.11))
    assert measure.mon(str(tmp_path))["term_low_error_pct"] == pytest.approx(-50, abs=0.5)


def test_mon_chatter_fails(tmp_path):
    mon_tables(tmp_path)
    table = measure.read_table(str(tmp_path / "mon_pre.dat"))
    table["pre"][100] = 5.0 - table["pre"][100]
    write_table(tmp_path / "mon_pre.dat", table)
    with pytest.raises(measure.MeasureError, match="switches 3 times on the way out"):
        measure.mon(str(tmp_path))


def test_mon_no_switch_fails(tmp_path):
    mon_tables(tmp_path, rch=(4.0, 4.115))
    with pytest.raises(measure.MeasureError, match="switches 0 times on the way out"):
        measure.mon(str(tmp_path))


def test_mon_missing_table_fails(tmp_path):
    mon_tables(tmp_path)
    os.remove(tmp_path / "mon_term_high.dat")
    with pytest.raises(measure.MeasureError, match="no such table"):
        measure.mon(str(tmp_path))


def test_mon_ramp_that_does_not_return_fails(tmp_path):
    mon_tables(tmp_path)
    table = measure.read_table(str(tmp_path / "mon_rch.dat"))
    table["ramp"] = np.linspace(0, 0.15, len(table["ramp"]))
    write_table(tmp_path / "mon_rch.dat", table)
    with pytest.raises(measure.MeasureError, match="ramp"):
        measure.mon(str(tmp_path))


def test_mon_garbled_table_fails(tmp_path):
    mon_tables(tmp_path)
    (tmp_path / "mon_term_low.dat").write_text(open(os.path.join(CASES, "garbled_table.dat")).read())
    with pytest.raises(measure.MeasureError):
        measure.mon(str(tmp_path))


def hold_table(path, tau=1e-6, final=10.1e-3, enable=5.0, leak=3.8, end=180e-6, settling=0.0):
    """10 mA until HOLD18 rises at 70 us, an exponential fall with time constant tau to the divider's
    -1.4 uA, then from HOLD18 falling at 100 us a soft start, a ramp from 5 us to 35 us after it up
    to final. Settling adds that share of 10 mA before the hold, falling with a 10 us time constant."""
    time = np.linspace(0, end, 180001)
    request = np.interp(time, [0, 70e-6, 70.1e-6, 100e-6, 100.1e-6, 200e-6], [0, 0, 1.8, 1.8, 0, 0])
    fall = 10e-3 * np.exp(-np.clip(time - 70.05e-6, 0, None) / tau) - 1.4e-6
    ramp = np.clip((time - 105.05e-6) / 30e-6, 0, 1) * final - 1.4e-6
    early = 10e-3 * (1 + settling * np.exp(-(time - 40e-6) / 10e-6))
    current = np.where(time < 70.05e-6, early, np.where(time < 100.05e-6, fall, ramp))
    write_table(path / "hold.dat", {"time": time, "ibat": current, "vin": np.full_like(time, 5.0),
                                    "hold18": request, "en": np.full_like(time, enable),
                                    "vleak": np.full_like(time, leak), "hold": request * 5 / 1.8})


def test_hold_known_times(tmp_path):
    # 10 mA e^(-t/1us) - 1.4 uA falls below 1 uA after ln(10 mA / 2.4 uA) = 8.335 us
    hold_table(tmp_path)
    figures = measure.hold(str(tmp_path))
    assert figures["off_us"] == pytest.approx(math.log(10e-3 / 2.4e-6), abs=0.05)
    assert figures["ibat_hold_ua"] == pytest.approx(-1.4, abs=0.01)
    assert figures["ibat_before_ma"] == pytest.approx(10, rel=1e-4)
    # the return window holds the ramp's end less the divider's 1.4 uA
    assert figures["return_error_pct"] == pytest.approx(100 * ((10.1e-3 - 1.4e-6) / 10e-3 - 1), abs=1e-3)
    assert figures["return_half_us"] == pytest.approx(5 + 30 * (5e-3 + 1.4e-6) / 10.1e-3, abs=0.05)
    assert figures["en_margin_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["vleak_below_vin_v"] == pytest.approx(1.2, abs=1e-6)


def test_hold_slow_fall_doubles(tmp_path):
    hold_table(tmp_path, tau=2e-6)
    assert measure.hold(str(tmp_path))["off_us"] == pytest.approx(2 * math.log(10e-3 / 2.4e-6), abs=0.05)


def test_hold_low_return_is_negative(tmp_path):
    hold_table(tmp_path, final=9.8e-3)
    assert measure.hold(str(tmp_path))["return_error_pct"] == pytest.approx(100 * ((9.8e-3 - 1.4e-6) / 10e-3 - 1), abs=1e-3)


def test_hold_current_kept_fails(tmp_path):
    hold_table(tmp_path, tau=1e-3)
    with pytest.raises(measure.MeasureError, match="still above 1 uA"):
        measure.hold(str(tmp_path))


def test_hold_enable_lost_fails(tmp_path):
    hold_table(tmp_path, enable=0.0)
    with pytest.raises(measure.MeasureError, match="EN fell"):
        measure.hold(str(tmp_path))


def test_hold_bias_stopped_fails(tmp_path):
    # a stopped bias lets VLEAK rise to the input
    hold_table(tmp_path, leak=5.0)
    with pytest.raises(measure.MeasureError, match="bias stopped"):
        measure.hold(str(tmp_path))


def test_hold_short_run_fails(tmp_path):
    hold_table(tmp_path, end=140e-6)
    with pytest.raises(measure.MeasureError, match="less than 60 us"):
        measure.hold(str(tmp_path))


def test_hold_unsettled_before_fails(tmp_path):
    # 30 % decaying with 10 us moves the mean by about 1.3 % between the windows before the hold
    hold_table(tmp_path, settling=0.3)
    with pytest.raises(measure.MeasureError, match="has not settled"):
        measure.hold(str(tmp_path))


def test_hold_small_settling_passes(tmp_path):
    # 1 % decaying with 10 us moves the mean by about 0.04 %, inside 0.5 %
    hold_table(tmp_path, settling=0.01)
    assert measure.hold(str(tmp_path))["ibat_before_ma"] == pytest.approx(10 * (1 + 0.01 * math.exp(-2.75)), rel=2e-3)


def test_hold_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such table"):
        measure.hold(str(tmp_path))


def test_hold_garbled_table_fails(tmp_path):
    with open(tmp_path / "hold.dat", "w") as handle:
        handle.write("time ibat vin hold18 en vleak hold\n0 1 2\n1 2 3 4 5 6 7\n")
    with pytest.raises(measure.MeasureError):
        measure.hold(str(tmp_path))
