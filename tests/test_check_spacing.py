# Wide-line spacing check tests

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from desta import kit
from desta.checks import spacing
from desta.prim import CrossPair, DiffPair, Mirror

ROOT = Path(__file__).resolve().parent.parent
RULES = {rule.name: rule for rule in spacing.rules()}
M2E = RULES["M2.e"]

# Sizes at both ends of the finger range: the least finger of each pair and of the cascode mirror, and
# the kit's widest finger (10 um), where every track is wide
TIGHT = [
    CrossPair(w=4e-6, nf=4),
    CrossPair(w=40e-6, l=1e-6, nf=4, dummies=3),
    DiffPair(w=2.64e-6, nf=4),
    DiffPair(w=80e-6, l=0.5e-6, nf=8, polarity="pmos", dummies=2),
    Mirror(w=Mirror(w=10e-6, output=4, cascode="cascode").least_finger, output=4, cascode="cascode"),
    Mirror(w=10e-6, l=2e-6, reference=4, output=8, polarity="pmos", cascode="cascode"),
]


def hand(boxes: list[tuple[str, db.Box]]) -> tuple[db.Layout, db.Cell]:
    layout = kit.new_layout()
    top = layout.create_cell("hand")
    for name, box in boxes:
        top.shapes(kit.layer(layout, name)).insert(box)
    return layout, top


def lines(rule: spacing.Rule, width: int, gap: int, run: int, below_first=True):
    """A line of width beside a 0.2 um line, gap apart, both run long."""
    wide = db.Box(0, 0, run, width)
    narrow = db.Box(0, width + gap, run, width + gap + 200)
    pair = [(rule.metal, wide), (rule.metal, narrow)]
    return hand(pair if below_first else pair[::-1])


def findings(layout, top):
    result = spacing.check_layout(layout, top)
    print("\n".join(result.lines()))
    return result


def write(layout: db.Layout, path: Path) -> Path:
    layout.write(str(path))
    return path


def run(*words) -> subprocess.CompletedProcess:
    done = subprocess.run([sys.executable, "-m", "desta.checks.spacing", *map(str, words)], capture_output=True,
                          text=True, cwd=ROOT)
    print(done.stdout, done.stderr)
    return done


# Limits of every rule

@pytest.mark.parametrize("name", sorted(RULES))
def test_space_just_under_the_rule_fails(name):
    rule = RULES[name]
    result = findings(*lines(rule, rule.width + 10, rule.space - 5, rule.run + 10))
    assert [finding.rule.name for finding in result.findings] == [name]
    assert result.findings[0].least == pytest.approx((rule.space - 5) / 1000)


@pytest.mark.parametrize("name", sorted(RULES))
def test_space_at_the_rule_passes(name):
    rule = RULES[name]
    assert findings(*lines(rule, rule.width + 10, rule.space, rule.run + 10)).ok


@pytest.mark.parametrize("name", sorted(RULES))
def test_line_at_the_width_passes(name):
    rule = RULES[name]
    assert findings(*lines(rule, rule.width, rule.space - 5, rule.run + 10)).ok


@pytest.mark.parametrize("name", sorted(RULES))
def test_run_at_the_length_passes(name):
    rule = RULES[name]
    assert findings(*lines(rule, rule.width + 10, rule.space - 5, rule.run)).ok


def test_run_just_past_the_length_fails():
    assert not findings(*lines(M2E, M2E.width + 10, M2E.space - 5, M2E.run + 5)).ok


@pytest.mark.parametrize("below_first", [True, False])
def test_wide_line_on_either_side_fails(below_first):
    result = findings(*lines(M2E, 600, 210, 2000, below_first))
    assert len(result.findings) == 1
    assert len(result.findings[0].places) == 1


# Figures of a finding

@pytest.mark.parametrize("order", [(210, 230), (230, 210)])
def test_least_space_is_the_smaller_gap(order):
    # Two gaps of different sizes, either one below the wide line
    wide = db.Box(0, 1000, 3000, 1600)
    under = db.Box(0, 1000 - order[0] - 200, 3000, 1000 - order[0])
    over = db.Box(0, 1600 + order[1], 3000, 1600 + order[1] + 200)
    result = findings(*hand([("Metal2", wide), ("Metal2", under), ("Metal2", over)]))
    finding = result.findings[0]
    assert finding.least == pytest.approx(0.210)
    assert len(finding.places) == 2


def test_place_is_the_middle_of_the_gap():
    # Hand value: the gap runs from x 0 to 3 um between y 0.6 and 0.81 um
    result = findings(*lines(M2E, 600, 210, 3000))
    place = result.findings[0].places[0]
    assert (place.x, place.y) == pytest.approx((1.5, 0.705))


def test_two_wide_lines_give_one_place():
    result = findings(*hand([("Metal3", db.Box(0, 0, 5000, 600)), ("Metal3", db.Box(0, 810, 5000, 1410))]))
    assert len(result.findings[0].places) == 1


def test_notch_of_one_wide_shape_fails():
    # A U of wide arms: the rule speaks of lines, so a notch counts as a space
    arms = [db.Box(0, 0, 600, 3000), db.Box(810, 0, 1410, 3000), db.Box(0, 0, 1410, 600)]
    assert not findings(*hand([("Metal4", arm) for arm in arms])).ok


def test_other_metal_does_not_count():
    result = findings(*hand([("Metal2", db.Box(0, 0, 3000, 600)), ("Metal3", db.Box(0, 810, 3000, 1010))]))
    assert result.ok


def test_spiral_turns_under_ind_are_not_wide():
    rule = RULES["TM2.bR"]
    layout, top = lines(rule, rule.width + 1000, rule.space - 1000, rule.run + 1000)
    top.shapes(kit.layer(layout, "IND")).insert(top.bbox())
    assert findings(layout, top).ok


def test_wide_line_outside_ind_fails():
    rule = RULES["TM2.bR"]
    layout, top = lines(rule, rule.width + 1000, rule.space - 1000, rule.run + 1000)
    top.shapes(kit.layer(layout, "IND")).insert(db.Box(0, rule.width + 1000, rule.run + 1000, 100000))
    assert not findings(layout, top).ok


def test_rules_are_the_kits():
    assert (M2E.space, M2E.width, M2E.run) == (240, 390, 1000)
    assert (RULES["M1.e"].space, RULES["M1.e"].width) == (220, 300)
    assert (RULES["M5.f"].space, RULES["M5.f"].width, RULES["M5.f"].run) == (600, 10000, 10000)


# Drawn cells

def test_every_listed_primitive_is_clean(tmp_path):
    # The block and its wide-tail variant are checked in test_ftvco_layout.py
    words = ["prim", "from", "spec/prims.toml", "-o", tmp_path / "prims"]
    built = subprocess.run([sys.executable, "-m", "desta.cli", *map(str, words)], capture_output=True, text=True,
                           cwd=ROOT)
    assert built.returncode == 0, built.stderr
    done = run(tmp_path / "prims")
    assert done.returncode == 0
    assert " 0 failed, 0 errors" in done.stdout


@pytest.mark.parametrize("prim", TIGHT, ids=lambda prim: prim.name)
def test_tight_sizes_are_clean(prim):
    canvas = prim.drawing
    assert findings(canvas.layout, canvas.cell).ok


# Inputs

def test_cli_fails_on_a_finding(tmp_path):
    layout, _ = lines(M2E, 600, 210, 2000)
    done = run(write(layout, tmp_path / "hand.gds"))
    assert done.returncode == 1
    assert "check-spacing: FAIL hand/M2.e: 1 of" in done.stdout
    assert "least space 0.210 um" in done.stdout
    assert "1 layouts, 0 clean, 1 failed, 0 errors" in done.stdout


def test_cli_passes_a_clean_layout(tmp_path):
    layout, _ = lines(M2E, 600, 240, 2000)
    done = run(write(layout, tmp_path / "hand.gds"))
    assert done.returncode == 0
    assert "check-spacing: hand clean" in done.stdout


def test_missing_layout_fails(tmp_path):
    done = run(tmp_path / "none.gds")
    assert done.returncode == 2
    assert "no such layout" in done.stdout


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file")
    done = run(path)
    assert done.returncode == 2
    assert "unreadable layout" in done.stdout


def test_two_top_cells_fail(tmp_path):
    layout, _ = lines(M2E, 600, 240, 2000)
    layout.create_cell("other")
    done = run(write(layout, tmp_path / "two.gds"))
    assert done.returncode == 2
    assert "expected one top cell, found 2" in done.stdout


def test_folder_without_layouts_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 2
    assert "no layout found" in done.stdout


def test_other_file_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* not a layout\n")
    done = run(path)
    assert done.returncode == 2
    assert "not a folder or a .gds file" in done.stdout
