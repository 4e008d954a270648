import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import characteristics  # noqa: E402


def run_folder(spec, bench, name, text, log="run.log"):
    folder = spec / bench / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def test_summary_known_answer(tmp_path):
    run_folder(tmp_path, "copy", "tt", "Doing analysis\nerror_1ma_pct = -0.5\n")
    run_folder(tmp_path, "copy", "slow", "error_1ma_pct = -2.5\n")
    run_folder(tmp_path, "copy", "fast", "error_1ma_pct = 1.5\n")
    run_folder(tmp_path, "copy", "tt_sample_1", "error_1ma_pct = 3.0\n")
    result = characteristics.summary(str(tmp_path), "copy", "error_1ma_pct")
    assert (result["min"], result["typ"], result["max"]) == (-2.5, -0.5, 3.0)
    assert result["corners"] == ["tt", "slow", "fast"]
    assert result["samples"] == 1


@pytest.mark.parametrize("order", [(1.0, 7.0), (7.0, 1.0)])
def test_summary_picks_extremes_in_either_order(tmp_path, order):
    run_folder(tmp_path, "drain", "slow", f"ibat_na = {order[0]}\n")
    run_folder(tmp_path, "drain", "fast", f"ibat_na = {order[1]}\n")
    result = characteristics.summary(str(tmp_path), "drain", "ibat_na")
    assert (result["min"], result["max"]) == (1.0, 7.0)
    assert result["typ"] is None


def test_typical_is_mean_of_nominal_tt_runs(tmp_path):
    run_folder(tmp_path, "cv", "tt_vdd_4.5", "vbat_v = 4.19\n")
    run_folder(tmp_path, "cv", "tt_vdd_5.5", "vbat_v = 4.21\n")
    run_folder(tmp_path, "cv", "tt_vdd_4.5_sample_2", "vbat_v = 4.30\n")
    result = characteristics.summary(str(tmp_path), "cv", "vbat_v")
    assert result["typ"] == pytest.approx(4.20)
    assert result["max"] == 4.30


def test_post_log_takes_the_place_of_the_deck(tmp_path):
    run_folder(tmp_path, "link", "tt", "release_us = 9\n")
    run_folder(tmp_path, "link", "tt", "release_us = 0.08\nrelease_us = 0.09\n", log="post.log")
    assert characteristics.summary(str(tmp_path), "link", "release_us")["max"] == 0.09


def test_missing_figure_fails(tmp_path):
    run_folder(tmp_path, "copy", "tt", "error_1ma_pct = 1\n")
    run_folder(tmp_path, "copy", "slow", "error_10ma_pct = 1\n")
    with pytest.raises(characteristics.CharacteristicsError, match="printed no error_1ma_pct"):
        characteristics.summary(str(tmp_path), "copy", "error_1ma_pct")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(characteristics.CharacteristicsError, match="no runs"):
        characteristics.summary(str(tmp_path), "copy", "error_1ma_pct")


def test_folder_without_log_fails(tmp_path):
    (tmp_path / "copy" / "tt").mkdir(parents=True)
    with pytest.raises(characteristics.CharacteristicsError, match="no log"):
        characteristics.summary(str(tmp_path), "copy", "error_1ma_pct")


def test_non_finite_figure_fails(tmp_path):
    run_folder(tmp_path, "copy", "tt", "error_1ma_pct = nan\n")
    with pytest.raises(characteristics.CharacteristicsError, match="nan"):
        characteristics.summary(str(tmp_path), "copy", "error_1ma_pct")


def test_garbled_value_is_not_a_figure(tmp_path):
    run_folder(tmp_path, "copy", "tt", "error_1ma_pct = -0.5x\n")
    with pytest.raises(characteristics.CharacteristicsError, match="printed no"):
        characteristics.summary(str(tmp_path), "copy", "error_1ma_pct")


def test_model_parameters_by_corner(tmp_path):
    for corner, value in (("fast", 180e3), ("tt", 200e3), ("slow", 222e3)):
        run_folder(tmp_path, "model", corner, f"param_rset_ohm = {value}\nparam_cv_gain = 1000\n",
                   log="command.log")
    text = characteristics.model_parameters(str(tmp_path), "a test run")
    assert "     - tt\n     - slow\n     - fast" in text
    assert "   * - rset_ohm\n     - 2e+05\n     - 2.22e+05\n     - 1.8e+05" in text


def test_model_parameters_unequal_sets_fail(tmp_path):
    run_folder(tmp_path, "model", "tt", "param_rset_ohm = 1\nparam_cv_gain = 2\n", log="command.log")
    run_folder(tmp_path, "model", "slow", "param_rset_ohm = 1\n", log="command.log")
    with pytest.raises(characteristics.CharacteristicsError, match="other parameters"):
        characteristics.model_parameters(str(tmp_path), "a test run")


def test_drain_steps(tmp_path):
    run_folder(tmp_path, "drain_sweep", "fast", "step_vin_v = 0\nstep_na = 12.5\nstep_vin_v = 2.1\n"
               "step_na = 95.1\n", log="post.log")
    text = characteristics.drain_steps(str(tmp_path), "a test run")
    assert "   * - fast\n     - 2.10\n     - 95.1" in text


def test_drain_steps_unequal_lists_fail(tmp_path):
    run_folder(tmp_path, "drain_sweep", "fast", "step_vin_v = 0\nstep_vin_v = 1\nstep_na = 3\n",
               log="post.log")
    with pytest.raises(characteristics.CharacteristicsError, match="unequal"):
        characteristics.drain_steps(str(tmp_path), "a test run")


def test_limits_follow_includes(tmp_path):
    (tmp_path / "locked.toml").write_text('[[spec]]\nname = "drain"\nfigure = "drain.ibat_na"\nmax = 300\n')
    (tmp_path / "own.toml").write_text(f'include = "{tmp_path / "locked.toml"}"\n'
                                       '[[spec]]\nname = "cv"\nfigure = "cv.vbat_v"\nmin = 4.165\nmax = 4.235\n')
    bounds = characteristics.limits(str(tmp_path / "own.toml"))
    assert characteristics.limit_text(bounds["drain"]) == "at most 300"
    assert characteristics.limit_text(bounds["cv"]) == "4.165 to 4.235"


def test_limits_garbled_file_fails(tmp_path):
    (tmp_path / "own.toml").write_text("[[spec]\nname = \n")
    with pytest.raises(characteristics.CharacteristicsError):
        characteristics.limits(str(tmp_path / "own.toml"))


def test_table_row_missing_from_configuration_fails(tmp_path):
    with pytest.raises(characteristics.CharacteristicsError, match="no row"):
        characteristics.table(str(tmp_path), "a test run", {})


def test_summary_keeps_to_the_row_corners(tmp_path):
    run_folder(tmp_path, "charge", "tt", "cc_error_pct = 0.3\n")
    run_folder(tmp_path, "charge", "slow_vdd_4.5", "cc_error_pct = -9.0\n")
    result = characteristics.summary(str(tmp_path), "charge", "cc_error_pct", ["tt"])
    assert (result["min"], result["max"]) == (0.3, 0.3)
    with pytest.raises(characteristics.CharacteristicsError, match="no runs at fast"):
        characteristics.summary(str(tmp_path), "charge", "cc_error_pct", ["fast"])


def test_summary_keeps_to_runs_with_or_without_conditions(tmp_path):
    run_folder(tmp_path, "charge", "tt", "vbat_cv_v = 4.216\n")
    run_folder(tmp_path, "charge", "tt_vdd_4.5", "vbat_cv_v = 4.212\n")
    run_folder(tmp_path, "charge", "slow_vdd_4.5", "vbat_cv_v = 4.219\n")
    plain = characteristics.summary(str(tmp_path), "charge", "vbat_cv_v", held=False)
    assert (plain["min"], plain["max"]) == (4.216, 4.216)
    held = characteristics.summary(str(tmp_path), "charge", "vbat_cv_v", held=True)
    assert (held["min"], held["typ"], held["max"]) == (4.212, 4.212, 4.219)


def test_typical_from_tt_samples_without_a_nominal_run(tmp_path):
    run_folder(tmp_path, "cc_set", "tt_sample_1", "error_low_pct = 1.0\n")
    run_folder(tmp_path, "cc_set", "tt_sample_2", "error_low_pct = 2.0\n")
    run_folder(tmp_path, "cc_set", "slow_sample_1", "error_low_pct = 4.0\n")
    assert characteristics.summary(str(tmp_path), "cc_set", "error_low_pct")["typ"] == pytest.approx(1.5)


def table_cells(text, heading):
    """The cells of one column of a generated list-table, by the column's heading."""
    rows, row = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            row = [line[len("   * - "):]]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[len("     - "):])
    column = rows[0].index(heading)
    return [row[column] for row in rows[1:]]


def every_row_run(spec):
    bounds = {}
    for _, _, bench, figure, _, _, row in characteristics.ROWS:
        for corner in ("tt", "slow", "fast"):
            folder = spec / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            with open(folder / "run.log", "a") as handle:
                handle.write(f"{figure} = 1.5\n")
        if row is not None:
            bounds[row] = (None, 2.0, None, False)
    return bounds


def test_conditions_column_holds_each_rows_conditions(tmp_path):
    bounds = every_row_run(tmp_path)
    text = characteristics.table(str(tmp_path), "a test run", bounds)
    cells = table_cells(text, "Conditions")
    assert cells == [conditions for _, conditions, *_ in characteristics.ROWS]
    assert not any(cell in ("True", "False", "None", "") for cell in cells)


def test_row_without_conditions_fails(tmp_path, monkeypatch):
    bounds = every_row_run(tmp_path)
    rows = [("Overhead", None) + characteristics.ROWS[0][2:]] + characteristics.ROWS[1:]
    monkeypatch.setattr(characteristics, "ROWS", rows)
    with pytest.raises(characteristics.CharacteristicsError, match="no conditions"):
        characteristics.table(str(tmp_path), "a test run", bounds)
