# Bench figures with RF-model devices

import csv
import math
from pathlib import Path

import pytest

from desta.analysis import rf_shift
from desta.analysis.rf_shift import Limit, ShiftError
from desta.spice import read_corners

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "rf_shift"
EXTRACTED = TESTS / "cases" / "extracted_vco" / "ftvco.spice"

# Devices that the rewrite puts into the RF model in the extracted case: two varactors and four pair halves
RF_DEVICES = {"XM1", "XM2", "XM3", "XM4", "XM5", "XM6"}


@pytest.fixture(scope="module")
def corners():
    return read_corners()


def rows_of(bench, corner, quasi_static, rf, limits=()):
    return rf_shift.compare(bench, corner, quasi_static, rf, list(limits))


# Limits and shift

@pytest.mark.parametrize("limit, quasi_static, rf, verdict", [
    (Limit("band_high", "tune.f0_max_ghz", minimum=8.0), 8.001, 7.999, "FAIL"),
    (Limit("band_high", "tune.f0_max_ghz", minimum=8.0), 7.999, 8.001, "pass"),
    (Limit("band_low", "tune.f0_min_ghz", maximum=8.0), 7.999, 8.001, "FAIL"),
    (Limit("band_low", "tune.f0_min_ghz", maximum=8.0), 8.001, 7.999, "pass"),
])
def test_rf_value_just_past_a_limit(corners, limit, quasi_static, rf, verdict):
    name = limit.figure.split(".")[1]
    [row] = rows_of("tune", corners["slow"], {name: quasi_static}, {name: rf}, [limit])
    print(f"{name}: {quasi_static} quasi-static, {rf} RF model against {limit.text()}: {row.verdict}")
    assert row.verdict == verdict
    assert row.shift == pytest.approx(rf - quasi_static)
    assert row.shift_pct == pytest.approx(100 * (rf - quasi_static) / quasi_static)


def test_shift_of_a_negative_figure(corners):
    [row] = rows_of("edges", corners["slow"], {"rejection_db": -20.0}, {"rejection_db": -19.0})
    print(f"rejection -20 to -19 dB: shift {row.shift:+g}, {row.shift_pct:+.3f} %, verdict {row.verdict!r}")
    assert row.shift == pytest.approx(1.0)
    assert row.shift_pct == pytest.approx(5.0)
    assert row.verdict == ""


def test_lone_max_met_only_by_being_negative_fails(corners):
    limit = Limit("current", "edges.core_current_ma", maximum=8.0)
    [row] = rows_of("edges", corners["slow"], {"core_current_ma": 5.0}, {"core_current_ma": -0.1}, [limit])
    print(f"core current -0.1 mA against {limit.text()}: {row.verdict}")
    assert row.verdict == "FAIL"


@pytest.mark.parametrize("order", [1, -1])
def test_every_limit_of_a_figure_must_hold(corners, order):
    limits = [Limit("loose", "edges.rejection_db", minimum=10.0), Limit("tight", "edges.rejection_db", minimum=15.0)]
    [row] = rows_of("edges", corners["slow"], {"rejection_db": 16.0}, {"rejection_db": 14.0}, limits[::order])
    print(f"rejection 14 dB against {[limit.text() for limit in limits[::order]]}: {row.verdict}")
    assert row.verdict == "FAIL"


@pytest.mark.parametrize("missing", ["quasi_static", "rf"])
def test_figure_missing_from_one_run_fails(corners, missing):
    figures = {"quasi_static": {"f0_min_ghz": 7.5, "f0_max_ghz": 8.9}, "rf": {"f0_min_ghz": 7.4, "f0_max_ghz": 8.8}}
    del figures[missing]["f0_max_ghz"]
    with pytest.raises(ShiftError, match=f"no f0_max_ghz from the {rf_shift.MODELS[missing]} run") as caught:
        rows_of("tune", corners["slow"], figures["quasi_static"], figures["rf"])
    print(caught.value)


def test_non_finite_figure_fails(corners):
    with pytest.raises(ShiftError, match="nan in the RF model run") as caught:
        rows_of("tune", corners["slow"], {"f0_min_ghz": 7.5}, {"f0_min_ghz": math.nan})
    print(caught.value)


def test_runs_without_figures_fail(corners):
    with pytest.raises(ShiftError, match="neither run gives a figure") as caught:
        rows_of("tune", corners["slow"], {}, {})
    print(caught.value)


# Limit rows

def test_limit_rows_by_corner(corners):
    limits = rf_shift.read_limits(CASES / "signoff.toml")
    print(f"{len(limits)} rows: {', '.join(limit.row for limit in limits)}")
    figures = {"rejection_db": 16.0, "core_current_ma": 6.0, "gap_db": 9.0}
    applied = {}
    for name in ("tt", "slow"):
        for row in rows_of("edges", corners[name], figures, figures, limits):
            applied[(name, row.figure)] = [limit.row for limit in row.limits], row.notes
            print(f"{name} {row.figure}: {applied[(name, row.figure)]}")

    # Expect the sampled row and the stretch row at tt only, and the current's note off its vdd
    assert applied[("tt", "rejection_db")][0] == ["rejection", "rejection_corners"]
    assert "30 mismatch samples" in applied[("tt", "rejection_db")][1][0]
    assert applied[("slow", "rejection_db")] == (["rejection_corners"], ())
    assert applied[("tt", "core_current_ma")] == (["current"], ())
    assert applied[("slow", "core_current_ma")][1] == ("current is judged at vdd=1.2, this run has vdd=1.14",)
    assert applied[("tt", "gap_db")][0] == ["gap"]
    assert applied[("slow", "gap_db")] == ([], ())


@pytest.mark.parametrize("case, message", [
    ("no_figure.toml", "no figure BENCH.NAME"),
    ("text_bound.toml", "max = '8 GHz', not a number"),
    ("no_bound.toml", "neither min nor max"),
    ("absent.toml", "signoff configuration missing"),
])
def test_garbled_limit_rows_fail(case, message):
    with pytest.raises(ShiftError, match=message) as caught:
        rf_shift.read_limits(CASES / case)
    print(caught.value)


# Rewrite and runs

def test_rewrite_puts_varactors_and_pair_in_the_rf_model(tmp_path):
    text, changed = rf_shift.rf_netlist(EXTRACTED, rf_shift.startup.DESIGN)
    print(f"{changed} devices rewritten")
    (tmp_path / "rf.spice").write_text(text)
    flat = rf_shift.startup.read_flat(tmp_path / "rf.spice")
    rewritten = {leaf.name for leaf in flat.cards if "rfmode=1" in leaf.rest}
    print(f"in the RF model: {', '.join(sorted(rewritten))}")
    assert changed == len(RF_DEVICES)
    assert rewritten == RF_DEVICES


def fake_measure(job, folder):
    """Figures of a run by hand: the RF model lowers f0 by 1 % and the rejection by 0.5 dB."""
    if job.bench == "tune":
        return {"f0_min_ghz": 7.9 * (0.99 if job.model == "rf" else 1), "f0_max_ghz": 9.0}
    return {"rejection_db": 15.2 - (0.5 if job.model == "rf" else 0), "core_current_ma": 6.0}


def test_study_runs_each_bench_and_corner_twice(corners, tmp_path):
    started = []
    corner_sets = {"tune": [corners["slow"], corners["tt"]], "edges": [corners["slow"]]}
    rows, failures = rf_shift.study(EXTRACTED, corner_sets, tmp_path, 2, config=CASES / "signoff.toml",
                                    simulate=lambda job, folder: started.append(folder.name), measure=fake_measure)
    print(f"runs: {', '.join(sorted(started))}")
    rf_shift.print_table(rows)
    assert failures == []
    assert sorted(started) == sorted(["tune_slow_quasi_static", "tune_slow_rf", "tune_tt_quasi_static", "tune_tt_rf",
                                      "edges_slow_quasi_static", "edges_slow_rf"])
    assert [(row.bench, row.corner, row.figure) for row in rows] == [
        ("tune", "slow", "f0_min_ghz"), ("tune", "slow", "f0_max_ghz"), ("tune", "tt", "f0_min_ghz"),
        ("tune", "tt", "f0_max_ghz"), ("edges", "slow", "rejection_db"), ("edges", "slow", "core_current_ma")]


def test_failed_run_leaves_the_other_bench(corners, tmp_path):
    def simulate(job, folder):
        if job.bench == "tune" and job.model == "rf":
            raise RuntimeError("ngspice failed on tune.sp: timestep too small")

    rows, failures = rf_shift.study(EXTRACTED, {"tune": [corners["slow"]], "edges": [corners["slow"]]}, tmp_path, 1,
                                    config=CASES / "signoff.toml", simulate=simulate, measure=fake_measure)
    print(failures)
    assert failures == ["tune at slow, RF model: ngspice failed on tune.sp: timestep too small"]
    assert {row.bench for row in rows} == {"edges"}


@pytest.fixture
def fake_benches(monkeypatch):
    """Runs that do nothing and posts that give fake_measure's figures, with a run to fail where asked."""
    failing = []

    def simulate(job, folder):
        folder.mkdir(parents=True, exist_ok=True)

    def measure(job, folder):
        if (job.bench, job.model) in failing:
            raise rf_shift.MeasureError("tune_v0_on.txt: ngspice wrote no such file; the run did not reach it")
        return fake_measure(job, folder)

    monkeypatch.setattr(rf_shift, "run_bench", simulate)
    monkeypatch.setattr(rf_shift, "read_bench", measure)
    return failing


def test_command_writes_the_table(fake_benches, capsys, tmp_path):
    status = rf_shift.main(["--netlist", str(EXTRACTED), "--tune-corner", "slow", "--edges-corner", "slow",
                            "--config", str(CASES / "signoff.toml"), "-o", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "4 figure(s) with a limit, 1 failing with the RF model: edges.rejection_db at slow" in output

    with (tmp_path / rf_shift.TABLE).open() as handle:
        read = {(row["bench"], row["corner"], row["figure"]): row for row in csv.DictReader(handle)}
    assert len(read) == 4
    low = read[("tune", "slow", "f0_min_ghz")]
    assert float(low["shift_pct"]) == pytest.approx(-1.0)
    assert low["rf_verdict"] == "pass" and low["limit"] == "max 8 GHz (band_low)"
    rejection = read[("edges", "slow", "rejection_db")]
    assert float(rejection["shift"]) == pytest.approx(-0.5)
    assert rejection["rf_verdict"] == "FAIL"
    assert read[("edges", "slow", "core_current_ma")]["note"] == "current is judged at vdd=1.2, this run has vdd=1.14"


@pytest.mark.parametrize("model", ["quasi_static", "rf"])
def test_failed_post_fails_the_command(fake_benches, capsys, tmp_path, model):
    (tmp_path / rf_shift.TABLE).write_text("bench,corner\n")
    fake_benches.append(("tune", model))
    status = rf_shift.main(["--netlist", str(EXTRACTED), "--tune-corner", "slow", "--edges-corner", "slow",
                            "--config", str(CASES / "signoff.toml"), "-o", str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert status == 1
    assert f"tune at slow, {rf_shift.MODELS[model]}: tune_v0_on.txt: ngspice wrote no such file" in captured.err
    assert "rejection_db" in captured.out
    assert not (tmp_path / rf_shift.TABLE).exists()


# Command line

@pytest.mark.parametrize("arguments, message", [
    (["--tune-corner", "slow", "--edges-corner", "slow,nokit"], "--edges-corner: unknown corner 'nokit'"),
    (["--jobs", "2"], "give --tune-corner, --edges-corner or both"),
    (["--tune-corner", "slow", "--jobs", "0"], "--jobs 0: give at least 1"),
])
def test_command_line_misuse_fails(capsys, arguments, message):
    with pytest.raises(SystemExit) as caught:
        rf_shift.main(arguments)
    error = capsys.readouterr().err
    print(error)
    assert caught.value.code == 2
    assert message in error


def test_corners_repeated_and_listed_run_once_each(fake_benches, capsys, tmp_path):
    status = rf_shift.main(["--netlist", str(EXTRACTED), "--tune-corner", "slow,tt", "--tune-corner", "slow",
                            "--config", str(CASES / "signoff.toml"), "-o", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert sorted(path.name for path in tmp_path.iterdir() if path.is_dir()) == [
        "tune_slow_quasi_static", "tune_slow_rf", "tune_tt_quasi_static", "tune_tt_rf"]


def test_netlist_without_varactors_fails(capsys, tmp_path):
    netlist = tmp_path / "ftvco.spice"
    netlist.write_text("\n".join(line for line in EXTRACTED.read_text().splitlines()
                                 if not line.startswith(("XM5 ", "XM6 "))))
    status = rf_shift.main(["--netlist", str(netlist), "--tune-corner", "slow", "-o", str(tmp_path / "out")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1
    assert "no varactor on t1p" in message
    assert not (tmp_path / "out").exists()


def test_missing_netlist_fails(capsys, tmp_path):
    status = rf_shift.main(["--netlist", str(tmp_path / "absent.spice"), "--edges-corner", "slow", "-o",
                           str(tmp_path / "out")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1
    assert "netlist missing" in message


def test_run_clears_the_tables_of_an_earlier_study(corners, tmp_path, monkeypatch):
    ran = []
    monkeypatch.setattr(rf_shift, "run", lambda deck, folder, name: ran.append((name, sorted(folder.iterdir()))))
    folder = tmp_path / "tune_slow_rf"
    folder.mkdir()
    (folder / "tune_v0_on.txt").write_text("time v(t1p) v(t1n)\n")
    rf_shift.run_bench(rf_shift.Run("tune", corners["slow"], "rf", "* cells\n"), folder)
    print(f"files when ngspice starts: {[path.name for path in ran[0][1]]}")
    assert [path.name for path in ran[0][1]] == [rf_shift.edges.CELLS]
