import glob
import math
import os
import re
import shutil
import subprocess
import time

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
BUILD = os.path.join(ROOT, "build", "model")
MODEL = os.path.join(ROOT, "model", "chg_model.sv")
POINT = os.path.join(ROOT, "benches", "model_point.sv")
BENCH = os.path.join(ROOT, "tests", "model", "tb_chg_model.sv")
CHARGE = os.path.join(ROOT, "tests", "model", "tb_charge.sv")
EXAMPLE = os.path.join(CASES, "model_params_example.txt")
GARBLED = os.path.join(CASES, "model_params_garbled.txt")
BUGS = sorted(glob.glob(os.path.join(CASES, "model_*.patch")))

# parameter files that the benches run with
TYPICAL = os.path.join(CASES, "model_params_tt.txt")
PARAMETER_FILES = [EXAMPLE, TYPICAL]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the model benches cannot run")
    return path


def compile_image(sources, top, image):
    os.makedirs(os.path.dirname(image), exist_ok=True)
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", image, *sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def run(image, *plusargs):
    result = subprocess.run([tool("vvp"), "-n", image, *plusargs], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def stem(path):
    return os.path.splitext(os.path.basename(path))[0]


@pytest.fixture(scope="module")
def point_image():
    return compile_image([MODEL, POINT], "model_point", os.path.join(BUILD, "model_point.vvp"))


@pytest.fixture(scope="module")
def bench_image():
    return compile_image([MODEL, BENCH], "tb_chg_model", os.path.join(BUILD, "tb_chg_model.vvp"))


@pytest.fixture(scope="module")
def charge_image():
    return compile_image([MODEL, CHARGE], "tb_charge", os.path.join(BUILD, "tb_charge.vvp"))


# reference equations, written apart from the model and its bench

def read_params(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            words = line.split("#", 1)[0].split()
            if words:
                key, value = words
                values[key] = float(value)
    return values


def off_value(p, vin, name):
    levels = [p[f"off_vin_v_{index}"] for index in range(14)]
    values = [p[f"off_{name}_{index}"] for index in range(14)]
    return float(np.interp(vin, levels, values))


def expected_point(p, vin, bat, vctl, vref, high):
    ratio = p["ratio_high"] if high else p["ratio_low"]
    copy = p["copy_error_high"] if high else p["copy_error_low"]
    ron = p["ron_high_ohm"] if high else p["ron_low_ohm"]
    vcvl = min(max(p["cv_level_v"] + p["cv_gain"] * (p["cv_point_v"] * vref / p["cv_vref_v"] - bat), 0.0), vin)
    low, high_v = p["iset_vctl_low_v"], p["iset_vctl_high_v"]
    fraction = min(max((vctl - low) / (high_v - low), 0.0), 1.0)
    offset = p["iset_offset_low_v"] + fraction * (p["iset_offset_high_v"] - p["iset_offset_low_v"])
    inputs = np.array([vctl + offset, vcvl + p["iset_cv_offset_v"]])
    width = p["iset_handover_v"] / math.log(2.0)
    drive = -width * math.log(np.sum(np.exp(-inputs / width)))
    icc = max(ratio * drive / p["rset_ohm"] * (1 + copy), 0.0)
    ipass = min(icc, max(vin - bat, 0.0) / ron)
    return ipass - p["cv_divider_a"], ipass * (1 + 1 / (ratio * (1 + copy))) + p["iq_a"], drive


def expected_half_time(p, drive):
    """Time from the first pulse to half the current: release, then t0 + K / min(drive, knee)."""
    fit_half = p["soft_delay_s"] + 0.5 * p["soft_rise_s"]
    reference = min(p["soft_vsel_v"], p["soft_knee_v"])
    level = min(max(drive, 0.05), p["soft_knee_v"])
    return p["release_s"] + p["soft_fixed_s"] + (fit_half - p["soft_fixed_s"]) * reference / level


def point_args(params, vin=5.0, bat=3.7, vctl=1.0, vref=1.2, vdd18=1.8, high=1):
    return [f"+chg_params={params}", f"+vin={vin}", f"+bat={bat}", f"+vctl={vctl}", f"+vref={vref}",
            f"+vdd18={vdd18}", f"+range={high}"]


def point_currents(output):
    found = dict(re.findall(r"^(ibat_a|iin_a) = (\S+)$", output, re.MULTILINE))
    assert set(found) == {"ibat_a", "iin_a"}, output
    return float(found["ibat_a"]), float(found["iin_a"])


def write_variant(tmp_path, name, change):
    with open(EXAMPLE) as handle:
        lines = handle.readlines()
    path = tmp_path / name
    path.write_text("".join(change(lines)))
    return str(path)


# point bench

@pytest.mark.parametrize("params", PARAMETER_FILES, ids=stem)
@pytest.mark.parametrize("vctl, high", [(1.0, 1), (0.2, 0), (0.6, 1)])
def test_point_known_answer(point_image, params, vctl, high):
    code, output = run(point_image, *point_args(params, vctl=vctl, high=high))
    assert code == 0, output
    ibat, iin = point_currents(output)
    want_ibat, want_iin, drive = expected_point(read_params(params), 5.0, 3.7, vctl, 1.2, high)
    assert ibat == pytest.approx(want_ibat, rel=1e-6)
    assert iin == pytest.approx(want_iin, rel=1e-6)


@pytest.mark.parametrize("params", PARAMETER_FILES, ids=stem)
@pytest.mark.parametrize("vctl, high", [(1.0, 1), (0.3, 0)])
def test_point_half_time(point_image, params, vctl, high):
    code, output = run(point_image, *point_args(params, vctl=vctl, high=high))
    assert code == 0, output
    p = read_params(params)
    half = float(re.search(r"^half_time_s = (\S+)$", output, re.MULTILINE).group(1))
    want = expected_half_time(p, expected_point(p, 5.0, 3.7, vctl, 1.2, high)[2])
    # the current changes on a clock of soft_rise_s / 128 after EN, and EN follows a pulse edge
    assert want <= half <= want + p["soft_rise_s"] / 128 + 80e-9


def test_point_full_cell(point_image):
    code, output = run(point_image, *point_args(EXAMPLE, bat=4.25, vctl=1.0, high=1))
    assert code == 0, output
    ibat, _ = point_currents(output)
    assert ibat == pytest.approx(-read_params(EXAMPLE)["cv_divider_a"], rel=1e-9)
    assert "half_time_s" not in output


@pytest.mark.parametrize("vin", [0.0, 2.0, 3.6, 6.0])
def test_point_link_off(point_image, vin):
    code, output = run(point_image, *point_args(EXAMPLE, vin=vin, bat=4.2), "+link=0")
    assert code == 0, output
    ibat, iin = point_currents(output)
    p = read_params(EXAMPLE)
    assert ibat == pytest.approx(-off_value(p, vin, "drain_a"), rel=1e-9)
    assert iin == pytest.approx(off_value(p, vin, "iin_a"), rel=1e-9)


def test_point_bad_link(point_image):
    code, output = run(point_image, *point_args(EXAMPLE), "+link=2")
    assert code != 0 and "+link must be 0 or 1" in output


def test_point_ranges_differ(point_image):
    _, low = run(point_image, *point_args(EXAMPLE, vctl=0.8, high=0))
    _, high = run(point_image, *point_args(EXAMPLE, vctl=0.8, high=1))
    assert point_currents(high)[0] / point_currents(low)[0] == pytest.approx(4.0, rel=0.01)


def test_point_missing_plusarg(point_image):
    args = [arg for arg in point_args(EXAMPLE) if not arg.startswith("+vctl=")]
    code, output = run(point_image, *args)
    assert code != 0 and "no +vctl" in output


def test_point_garbled_plusarg(point_image):
    args = [arg if not arg.startswith("+bat=") else "+bat=3.7V" for arg in point_args(EXAMPLE)]
    code, output = run(point_image, *args)
    assert code != 0 and "+bat=3.7V is not a number" in output


def test_point_bad_range(point_image):
    code, output = run(point_image, *point_args(EXAMPLE, high=2))
    assert code != 0 and "range" in output


def test_point_link_not_on(point_image, tmp_path):
    slow = write_variant(tmp_path, "slow_release.txt",
                         lambda lines: [re.sub(r"^release_s .*", "release_s 5e-6", line) for line in lines])
    code, output = run(point_image, *point_args(slow))
    assert code != 0 and "not on" in output


def test_point_rev_starts_asserted(point_image):
    # between the rev thresholds at time 0 the comparator starts asserted, so the link stays off
    code, output = run(point_image, *point_args(EXAMPLE, vin=4.065, bat=4.0))
    assert code != 0 and "not on" in output
    code, output = run(point_image, *point_args(EXAMPLE, vin=4.09, bat=4.0))
    assert code == 0, output


def test_point_nan_output(tmp_path):
    patched = patched_model(tmp_path, os.path.join(CASES, "model_nan_input_current.patch"))
    image = compile_image([patched, POINT], "model_point", str(tmp_path / "model_point.vvp"))
    code, output = run(image, *point_args(EXAMPLE))
    assert code != 0 and "NaN" in output


# parameter file

def test_values_in_any_form(point_image, tmp_path):
    def respell(lines):
        out = []
        for line in lines:
            line = line.replace("rset_ohm 2.0e5", "rset_ohm 200000.0  # 2.0E+05")
            line = line.replace("ratio_high 2000", "   ratio_high\t2.0E+03")
            out.append(line)
        return out + ["\n", "  # indented comment\n"]

    variant = write_variant(tmp_path, "respelt.txt", respell)
    _, plain = run(point_image, *point_args(EXAMPLE))
    code, output = run(point_image, *point_args(variant))
    assert code == 0, output
    assert point_currents(output) == point_currents(plain)


@pytest.mark.parametrize("name, change, message", [
    ("missing_key", lambda lines: [line for line in lines if not line.startswith("cv_gain ")],
     "missing key cv_gain"),
    ("unknown_key", lambda lines: lines + ["cv_gian 2000\n"], "unknown key cv_gian"),
    ("repeated_key", lambda lines: lines + ["ratio_low 500\n"], "repeated key ratio_low"),
    ("trailing_text", lambda lines: [line.replace("ron_high_ohm 6", "ron_high_ohm 6 ohm") for line in lines],
     "not a key and a number"),
    ("no_value", lambda lines: [line.replace("iq_a 3e-5", "iq_a") for line in lines], "not a key and a number"),
    ("rev_order", lambda lines: [line.replace("rev_off_v 0.08", "rev_off_v 0.04") for line in lines],
     "rev_off_v must lie above rev_on_v"),
    ("missing_table_point", lambda lines: [line for line in lines if not line.startswith("off_drain_a_13 ")],
     "missing key off_drain_a_13"),
    ("unknown_table_point", lambda lines: lines + ["off_vin_v_14 6.0\n"], "unknown key off_vin_v_14"),
    ("table_order", lambda lines: [line.replace("off_vin_v_7 2.45", "off_vin_v_7 2.0") for line in lines],
     "off_vin_v must rise from point to point"),
    ("negative_handover", lambda lines: [line.replace("iset_handover_v 0.02", "iset_handover_v -0.02")
                                         for line in lines], "iset_handover_v must not be negative"),
    ("soft_fixed_too_long", lambda lines: [line.replace("soft_fixed_s 10e-6", "soft_fixed_s 40e-6")
                                           for line in lines], "soft_fixed_s must lie below the half-current time"),
    ("no_soft_rise", lambda lines: [line.replace("soft_rise_s 14e-6", "soft_rise_s 0") for line in lines],
     "soft_rise_s must be positive"),
    ("missing_cycle_key", lambda lines: [line for line in lines if not line.startswith("term_tap ")],
     "missing key term_tap"),
    ("precharge_order", lambda lines: [line.replace("pre_fall_v 2.5", "pre_fall_v 2.7") for line in lines],
     "pre_rise_v must lie above pre_fall_v"),
    ("negative_hold_off", lambda lines: [line.replace("hold_off_s 1.0e-6", "hold_off_s -1.0e-6") for line in lines],
     "hold_off_s must not be negative"),
    ("whole_precharge_tap", lambda lines: [line.replace("pre_tap 0.2", "pre_tap 1.0") for line in lines],
     "pre_tap must lie between 0 and 1"),
    ("empty", lambda lines: [], "81 missing keys"),
])
def test_bad_parameter_file(point_image, tmp_path, name, change, message):
    variant = write_variant(tmp_path, name + ".txt", change)
    code, output = run(point_image, *point_args(variant))
    assert code != 0 and message in output, output


def test_garbled_parameter_file(point_image):
    code, output = run(point_image, *point_args(GARBLED))
    assert code != 0 and "line 11: not a key and a number" in output, output


def test_missing_parameter_file(point_image, tmp_path):
    code, output = run(point_image, *point_args(str(tmp_path / "none.txt")))
    assert code != 0 and "cannot open" in output


def test_missing_params_plusarg(point_image):
    code, output = run(point_image, *point_args(EXAMPLE)[1:])
    assert code != 0 and "no +chg_params" in output


# self-checking benches

@pytest.mark.parametrize("params", PARAMETER_FILES, ids=stem)
def test_bench(bench_image, params):
    code, output = run(bench_image, f"+chg_params={params}")
    assert code == 0, output
    assert "FAIL" not in output
    summary = re.search(r"^PASS (\d+) checks$", output, re.MULTILINE)
    assert summary and int(summary.group(1)) == len(re.findall(r"^PASS ", output, re.MULTILINE)) - 1, output


@pytest.mark.parametrize("params", PARAMETER_FILES, ids=stem)
def test_charge(charge_image, params, capsys):
    csv = os.path.join(BUILD, stem(params), "charge.csv")
    os.makedirs(os.path.dirname(csv), exist_ok=True)
    start = time.monotonic()
    code, output = run(charge_image, f"+chg_params={params}", f"+csv={csv}")
    wall = time.monotonic() - start
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
    with capsys.disabled():
        print(f"\nmodel charge ({stem(params)}): wall {wall:.1f} s, precharge {figures.get('precharge_time_s')} s, "
              f"cc {figures.get('cc_time_s')} s, total {figures.get('total_time_s')} s, "
              f"charge {figures.get('charge_mah')} mAh ({figures.get('charge_pct')} %)")
    assert code == 0, output
    with open(csv) as handle:
        rows = [line.strip().split(",") for line in handle]
    assert rows[0] == ["time_s", "vbat_v", "ibat_a", "soc", "pre"]
    assert float(rows[-1][0]) == pytest.approx(float(figures["total_time_s"]))
    assert float(rows[-1][2]) < 0.4e-3

    # precharge from the 2.0 V cell, at a fifth of the cc current, until the rising threshold at 1.2 V
    threshold = read_params(params)["pre_rise_v"]
    assert 2.5 < threshold < 2.7
    assert rows[1][4] == "1" and float(rows[1][1]) == pytest.approx(2.0, abs=0.01)
    precharge = [row for row in rows[1:] if row[4] == "1"]
    assert len(precharge) == float(figures["precharge_time_s"]) > 10
    assert all(float(row[2]) == pytest.approx(0.2 * float(figures["cc_current_a"]), rel=0.02) for row in precharge)
    assert float(precharge[-1][1]) < threshold < float(rows[len(precharge) + 1][1])
    assert all(row[4] == "0" for row in rows[len(precharge) + 1:])


# planted bugs

def patched_model(tmp_path, patch):
    copy = tmp_path / "model" / "chg_model.sv"
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODEL, copy)
    result = subprocess.run([tool("patch"), "-p1", "-d", str(tmp_path), "-i", patch], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    with open(MODEL) as original:
        assert copy.read_text() != original.read()
    return str(copy)


def test_bugs_are_listed():
    assert len(BUGS) >= 10


@pytest.mark.parametrize("patch", BUGS, ids=stem)
def test_bench_catches_bug(tmp_path, patch):
    with open(patch) as handle:
        header = handle.readline() + handle.readline()
    assert header.startswith("Deliberate test bug")
    check = re.search(r"must fail its check (\w+)", header).group(1)
    image = compile_image([patched_model(tmp_path, patch), BENCH], "tb_chg_model", str(tmp_path / "tb.vvp"))
    code, output = run(image, f"+chg_params={EXAMPLE}")
    assert code != 0
    assert re.search(rf"^FAIL {check}\b", output, re.MULTILINE), output
    assert re.search(r"^FAIL \d+ of \d+$", output, re.MULTILINE), output
