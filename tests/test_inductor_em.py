# Spiral model against the field-solver table

import math
from pathlib import Path

import pytest

from desta.analysis import coil_fit
from desta.analysis.inductor import CALIBRATION

CASES = Path(__file__).resolve().parent / "cases" / "em_table"

# The table is read at collection, so a missing or garbled one stops the run
POINTS = coil_fit.read_points()
JUDGED = coil_fit.judged(POINTS)
IDS = [point.label for point in JUDGED]

# L within 5 % of the field solver's at f0 and 3f0
L_TOLERANCE = 0.05


@pytest.mark.parametrize("point", JUDGED, ids=IDS)
def test_inductance_within_5_percent(point):
    l_model, _ = coil_fit.model_point(point)
    error = l_model / point.inductance() - 1
    print(f"{point.label}: model {l_model * 1e9:.4f} nH, field solver {point.inductance() * 1e9:.4f} nH, "
          f"{error * 100:+.2f} %")
    assert abs(error) <= L_TOLERANCE


@pytest.mark.parametrize("point", JUDGED, ids=IDS)
def test_q_inside_the_bracket(point):
    _, q_model = coil_fit.model_point(point)
    low, high = point.bracket()
    print(f"{point.label}: model Q {q_model:.2f}, volume and surface metal {low:.2f} to {high:.2f}")
    assert low <= q_model <= high


def test_every_coil_is_in_the_fit():
    coils = {point.coil for point in POINTS}
    fitted = {point.coil for point in coil_fit.usable(POINTS)}
    print(f"coils {sorted(coils)}, in the fit {sorted(fitted)}")
    assert fitted == coils


def test_calibration_is_the_fit_of_the_table():
    fitted = coil_fit.calibrate(POINTS)
    print(f"committed {CALIBRATION}\nfitted    {fitted}")
    for name, value in fitted.items():
        assert CALIBRATION[name] == pytest.approx(value, rel=1e-3, abs=1e-30), name


def test_bracket_takes_the_lower_q_first():
    point = JUDGED[0]
    swapped = coil_fit.Point(point.coil, point.geometry, point.f, point.volume, point.surface)
    print(f"{point.label}: bracket {point.bracket()}, with the conductors swapped {swapped.bracket()}")
    assert point.bracket() == swapped.bracket()
    assert point.bracket()[0] < point.bracket()[1]


def test_near_resonance_is_left_out():
    base = coil_fit.lowest(POINTS)
    for point in POINTS:
        ratio = point.inductance() / base[point.coil].inductance()
        kept = point in coil_fit.usable(POINTS)
        print(f"{point.label}: L over its lowest-frequency L {ratio:.3f}, kept {kept}")
        assert kept == (0 < ratio <= coil_fit.NEAR_RESONANCE)


def run_point(run: str, f_ghz: str) -> complex:
    """Z of one row of the EM table."""
    for _, row in coil_fit.read_table(coil_fit.TABLE, coil_fit.NEEDED):
        if row["run"] == run and row["f_ghz"] == f_ghz:
            return complex(float(row["re_z_ohm"]), float(row["im_z_ohm"]))
    raise AssertionError(f"no {run} row at {f_ghz} GHz in {coil_fit.TABLE}")


# The study's box must move L and Q at f0 by less than one step of its mesh does
@pytest.mark.parametrize("quantity, tolerance", [("L", 0.01), ("Q", 0.03)])
def test_study_box_holds_tank1_at_f0(quantity, tolerance):
    study = run_point("tank1_surface_5um", "8")
    larger = run_point("tank1_surface_5um_box400_800", "8")
    values = [z.imag if quantity == "L" else z.imag / z.real for z in (study, larger)]
    change = values[1] / values[0] - 1
    print(f"tank 1 at 8 GHz, {quantity}: study box {values[0]:.4g}, 400 um margin and 800 um of air "
          f"{values[1]:.4g}, {change * 100:+.1f} %")
    assert abs(change) <= tolerance


@pytest.mark.parametrize("name, problem", [
    ("missing.csv", "EM table missing"),
    ("empty.csv", "no header"),
    ("no_column.csv", "no column im_z_ohm"),
    ("garbled.csv", "row 3"),
    ("one_conductor.csv", "has no volume run"),
    ("twice.csv", "twice"),
    ("negative.csv", "not a passive coil"),
    ("two_geometries.csv", "two geometries"),
])
def test_bad_table_fails(name, problem):
    path = CASES / name
    print(f"reading {path.name}")
    with pytest.raises(ValueError, match=problem):
        coil_fit.read_points(path)


def test_good_case_table_reads():
    points = coil_fit.read_points(CASES / "good.csv")
    print(f"good.csv: {[point.label for point in points]}")
    assert [point.label for point in points] == ["one-8GHz", "one-24GHz"]
    assert points[0].surface == complex(3.5, 78.0)
    assert points[0].inductance() == pytest.approx(78.0 / (2 * math.pi * 8e9))
