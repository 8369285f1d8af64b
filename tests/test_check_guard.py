# Guard-ring check tests

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from desta import kit
from desta.checks import guard
from desta.prim import CrossPair, GuardRing, Inductor, Mim, Mirror, Rppd, Varactor
from desta.prim.guard import INDUCTOR_CUT

PAIR = CrossPair(w=24e-6, nf=12)
VARACTOR = Varactor(w=6e-6, nf=2)
COIL = Inductor(w=6e-6, s=2.1e-6, d=60e-6, turns=2)
RESISTOR = Rppd(w=1e-6, r=5000.0)
OPEN = "no closed substrate-tie ring around the devices"
OPEN_WELL = "no closed ntap ring in NWell around the devices"
TAIL = Mirror(w=2e-6, l=0.5e-6, reference=2, output=8, polarity="pmos")
CASCODE = Mirror(w=2e-6, l=0.5e-6, reference=4, output=4, polarity="pmos", cascode="cascode")

# Ring width that both primitives draw
RING = 500

# Hole of the hand-drawn ring
HOLE = db.Box(0, 0, 4000, 4000)
SIDES = ("left", "bottom", "right", "top")


def write(prim, folder, stem=None):
    prim.write_gds(folder, stem)
    return prim.write_description(folder, stem)


def ring_boxes(path):
    """Outer box and hole of a built primitive's ring."""
    layout = db.Layout()
    layout.read(str(path.with_suffix(".gds")))
    top = layout.top_cell()
    outer = db.Region(top.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox()
    return outer, outer.enlarged(-RING, -RING)


def side_box(outer, hole, side):
    """The part of the ring beside one side of the hole, corners left out."""
    return {
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
    }[side]


def edit(path, change):
    gds = path.with_suffix(".gds")
    layout = db.Layout()
    layout.read(str(gds))
    change(layout, layout.top_cell())
    layout.write(str(gds))


def cut(path, layers, box):
    """Remove box from the top cell's shapes on layers."""
    def change(layout, top):
        for name in layers:
            shapes = top.shapes(kit.layer(layout, name))
            kept = db.Region(shapes) - db.Region(box)
            shapes.clear()
            shapes.insert(kept)
    edit(path, change)


def add(path, layer, box):
    edit(path, lambda layout, top: top.shapes(kit.layer(layout, layer)).insert(box))


def hand_cell(folder, sides=SIDES, metal=SIDES, contacts=None, gap=0, gate=(1900, 1000, 2100, 3000), guard_value="ring"):
    """A 500 nm ptap ring around a 4 um square hole, one gate inside, one contact mid-side."""
    layout = kit.new_layout()
    top = layout.create_cell("hand")
    outer = HOLE.enlarged(RING, RING)
    boxes = {
        "left": db.Box(outer.left, 0, 0, HOLE.top - gap),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, 0),
        "right": db.Box(HOLE.right, 0, outer.right, HOLE.top),
        "top": db.Box(outer.left, HOLE.top, outer.right, outer.top),
    }
    middles = {"left": (-250, 2000), "bottom": (2000, -250), "right": (4250, 2000), "top": (2000, 4250)}
    if contacts is None:
        contacts = [middles[side] for side in SIDES]

    def draw(layer, box):
        top.shapes(kit.layer(layout, layer)).insert(box)

    for side in sides:
        draw("Activ", boxes[side])
        draw("pSD", boxes[side])
    for side in metal:
        draw("Metal1", boxes[side])
    for x, y in contacts:
        draw("Cont", db.Box(x - 80, y - 80, x + 80, y + 80))
    draw("Activ", db.Box(1000, 1500, 3000, 2500))
    draw("GatPoly", db.Box(*gate))

    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "hand.gds"))
    params = {"guard": guard_value} if guard_value else {}
    description = {"class": "Hand", "kind": "hand", "cell": "hand", "ports": ["vss"], "params": params}
    path = folder / "hand.json"
    path.write_text(json.dumps(description))
    return path


def run(*targets):
    command = [sys.executable, "-m", "desta.checks.guard", *map(str, targets)]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout)
    return done


# Closed rings

def test_real_rings_pass(tmp_path):
    for prim in (PAIR, VARACTOR, COIL, RESISTOR):
        print(f"check: {prim.name}")
        result = guard.check_cell(write(prim, tmp_path))
        assert result.ok, result.line()
        assert (result.rings, result.sides) == (1, 4)
        assert result.line().endswith("ring closed, 1 ring, 4 sides contacted")


def test_hand_ring_passes(tmp_path):
    print("check: hand-drawn ring, one contact per side")
    result = guard.check_cell(hand_cell(tmp_path))
    assert result.ok, result.line()


def test_no_ring_asked(tmp_path):
    for prim in (CrossPair(w=24e-6, nf=12, guard="none"), Mirror(w=5e-6, output=8, guard="none"),
                 GuardRing(width=2e-6, height=2e-6)):
        print(f"check: {prim.name} without a ring asked")
        result = guard.check_cell(write(prim, tmp_path))
        assert result.ok and not result.asked
        assert result.line() == f"check-guard: {prim.name} no ring asked"


# Open rings

def test_ring_with_a_missing_segment_fails(tmp_path):
    path = write(PAIR, tmp_path)
    outer, hole = ring_boxes(path)
    print("cut: a band across the ring's left side")
    cut(path, ("Activ", "pSD", "Metal1", "Cont"), db.Box(outer.left - 1000, 2000, hole.left, 2600))
    result = guard.check_cell(path)
    assert not result.ok
    assert OPEN in result.line()


def test_coil_ring_with_a_missing_segment_fails(tmp_path):
    path = write(COIL, tmp_path)
    outer, hole = ring_boxes(path)
    print("cut: a band across the coil ring's left side")
    cut(path, ("Activ", "pSD", "Metal1", "Cont"), db.Box(outer.left - 1000, hole.center().y, hole.left, hole.center().y + 600))
    result = guard.check_cell(path)
    assert not result.ok
    assert OPEN in result.line()


def coil_gap(path):
    """The drawn cut of a coil's ring, from its Metal1."""
    layout = db.Layout()
    layout.read(str(path.with_suffix(".gds")))
    metal = db.Region(layout.top_cell().begin_shapes_rec(kit.layer(layout, "Metal1"))).merged()
    outer = metal.bbox()
    band = db.Region(db.Box(outer.left, outer.top - RING, outer.right, outer.top)) - metal
    return band.bbox()


def test_coil_ring_is_cut_once_at_the_top(tmp_path):
    path = write(COIL, tmp_path)
    gap = coil_gap(path)
    print(f"coil ring cut: {gap}, {gap.width()} nm wide")
    assert gap.width() == INDUCTOR_CUT
    result = guard.check_cell(path)
    assert result.ok, result.line()


@pytest.mark.parametrize("widen, passes", [(0, True), (5, False)])
def test_coil_cut_at_the_limit(tmp_path, widen, passes):
    path = write(COIL, tmp_path)
    gap = coil_gap(path)
    if widen:
        cut(path, ("Activ", "pSD", "Metal1", "Cont"), db.Box(gap.right, gap.bottom, gap.right + widen, gap.top))
    print(f"coil ring cut widened by {widen} nm")
    result = guard.check_cell(path)
    assert result.ok is passes, result.line()


def test_coil_metal_cut_twice_fails(tmp_path):
    path = write(COIL, tmp_path)
    outer, hole = ring_boxes(path)
    print("cut: 1 um of Metal1 across the coil ring's left side, beside the drawn cut")
    cut(path, ("Metal1",), db.Box(outer.left - 1000, hole.center().y, hole.left, hole.center().y + 1000))
    result = guard.check_cell(path)
    assert not result.ok
    assert "ring Metal1 is not closed: cut in 2 places" in result.line()


def test_pair_ring_with_a_coil_cut_fails(tmp_path):
    path = write(PAIR, tmp_path)
    outer, hole = ring_boxes(path)
    middle = hole.center().x // 5 * 5
    print(f"cut: {guard.SPIRAL_CUT} nm across the pair ring's top side, which only a spiral's ring may have")
    cut(path, ("Activ", "pSD", "Metal1", "Cont"), db.Box(middle, hole.top - 10, middle + guard.SPIRAL_CUT,
                                                        outer.top + 1000))
    assert OPEN in guard.check_cell(path).line()


def test_spiral_outside_the_ring_fails(tmp_path):
    path = hand_cell(tmp_path)
    print("add: an IND marker beyond the ring's right side")
    add(path, "IND", db.Box(6000, 1000, 9000, 3000))
    assert OPEN in guard.check_cell(path).line()


def test_spiral_inside_the_ring_passes(tmp_path):
    path = hand_cell(tmp_path)
    print("check: IND marker inside the hand ring")
    add(path, "IND", db.Box(500, 500, 3500, 3500))
    assert guard.check_cell(path).ok


def test_resistor_body_outside_the_ring_fails(tmp_path):
    path = hand_cell(tmp_path)
    print("add: an rppd body above the ring's top side")
    add(path, "PolyRes", db.Box(1000, 5000, 2000, 9000))
    assert OPEN in guard.check_cell(path).line()


def test_resistor_body_inside_the_ring_passes(tmp_path):
    path = hand_cell(tmp_path)
    print("check: rppd body inside the hand ring")
    add(path, "PolyRes", db.Box(500, 2600, 3500, 3500))
    assert guard.check_cell(path).ok


def test_resistor_ring_with_a_missing_segment_fails(tmp_path):
    path = write(RESISTOR, tmp_path)
    outer, hole = ring_boxes(path)
    print("cut: a band across the resistor ring's right side")
    cut(path, ("Activ", "pSD", "Metal1", "Cont"), db.Box(hole.right, hole.center().y, outer.right + 1000, hole.center().y + 600))
    assert OPEN in guard.check_cell(path).line()


@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_ring_cut_in_one_tie_layer_fails(tmp_path, layer):
    path = write(VARACTOR, tmp_path)
    outer, hole = ring_boxes(path)
    print(f"cut: {layer} across the ring's right side")
    cut(path, (layer,), db.Box(hole.right, 2000, outer.right + 1000, 2010))
    assert OPEN in guard.check_cell(path).line()


@pytest.mark.parametrize("gap, passes", [(0, True), (1, False)])
def test_ring_gap_at_the_limit(tmp_path, gap, passes):
    print(f"check: hand ring with a {gap} nm gap")
    result = guard.check_cell(hand_cell(tmp_path, gap=gap))
    assert result.ok is passes, result.line()


def test_three_sided_ring_fails(tmp_path):
    print("check: hand ring without its top side")
    result = guard.check_cell(hand_cell(tmp_path, sides=("left", "bottom", "right")))
    assert result.problems[0].startswith(OPEN)


def test_ring_asked_but_not_drawn_fails(tmp_path):
    bare = CrossPair(w=24e-6, nf=12, guard="none")
    path = write(bare, tmp_path)
    description = bare.description()
    description["params"]["guard"] = "ring"
    path.write_text(json.dumps(description))
    print("check: description asks a ring that the GDS lacks")
    result = guard.check_cell(path)
    assert not result.ok
    assert OPEN in result.line()


def test_ring_without_devices_fails(tmp_path):
    ring = GuardRing(width=2e-6, height=2e-6)
    path = write(ring, tmp_path)
    description = ring.description()
    description["params"]["guard"] = "ring"
    path.write_text(json.dumps(description))
    print("check: ring asked around no device")
    assert guard.check_cell(path).problems == [guard.NO_DEVICE]
    assert "resistor body" in guard.NO_DEVICE


# Devices outside

def test_gate_outside_the_ring_fails(tmp_path):
    path = write(PAIR, tmp_path)
    outer, _ = ring_boxes(path)
    print("add: a gate right of the ring")
    x = outer.right + 2000
    add(path, "Activ", db.Box(x, 0, x + 1000, 1000))
    add(path, "GatPoly", db.Box(x + 400, -200, x + 530, 1200))
    result = guard.check_cell(path)
    assert OPEN in result.line()
    assert "device shapes outside" in result.line()


def test_active_outside_the_ring_fails(tmp_path):
    path = write(VARACTOR, tmp_path)
    outer, _ = ring_boxes(path)
    print("add: n+ active below the ring")
    add(path, "Activ", db.Box(0, outer.bottom - 2000, 1000, outer.bottom - 1000))
    assert OPEN in guard.check_cell(path).line()


@pytest.mark.parametrize("gate, passes", [((1900, 1000, 2100, 4000), True), ((1900, 1000, 2100, 4001), False)])
def test_gate_reaching_the_ring(tmp_path, gate, passes):
    print(f"check: hand ring, gate top at {gate[3]} nm")
    result = guard.check_cell(hand_cell(tmp_path, gate=gate))
    assert result.ok is passes, result.line()


# Metal1 and contacts

def test_ring_metal_cut_fails(tmp_path):
    path = write(PAIR, tmp_path)
    outer, hole = ring_boxes(path)
    print("cut: Metal1 across the ring's top side")
    cut(path, ("Metal1",), db.Box(5000, hole.top, 5300, outer.top + 1000))
    result = guard.check_cell(path)
    assert not result.ok
    assert "ring Metal1 is not closed around the devices" in result.line()
    assert OPEN not in result.line()


def test_hand_ring_without_metal_on_one_side_fails(tmp_path):
    print("check: hand ring, Metal1 on three sides")
    result = guard.check_cell(hand_cell(tmp_path, metal=("left", "bottom", "top")))
    assert any("ring Metal1 is not closed" in problem for problem in result.problems)


@pytest.mark.parametrize("side", SIDES)
def test_side_without_contacts_fails(tmp_path, side):
    path = write(PAIR, tmp_path)
    outer, hole = ring_boxes(path)
    print(f"cut: every contact of the ring's {side} side")
    cut(path, ("Cont",), side_box(outer, hole, side))
    result = guard.check_cell(path)
    assert result.problems == [f"no contact on the ring's {side} side"]
    assert result.sides == 3


def test_corner_contact_counts_for_no_side(tmp_path):
    print("check: hand ring, left contact moved into the corner")
    contacts = [(-250, -250), (2000, -250), (4250, 2000), (2000, 4250)]
    result = guard.check_cell(hand_cell(tmp_path, contacts=contacts))
    assert result.problems == ["no contact on the ring's left side"]


# Unreadable inputs

def test_missing_gds_fails(tmp_path):
    path = write(PAIR, tmp_path)
    path.with_suffix(".gds").unlink()
    print("check: description without its GDS")
    with pytest.raises(guard.InputError, match="GDS missing"):
        guard.check_cell(path)


def test_unreadable_gds_fails(tmp_path):
    path = hand_cell(tmp_path)
    path.with_suffix(".gds").write_bytes(b"not a stream file")
    print("check: garbled GDS")
    with pytest.raises(guard.InputError, match="unreadable GDS"):
        guard.check_cell(path)


def test_gds_without_the_cell_fails(tmp_path):
    path = hand_cell(tmp_path)
    description = json.loads(path.read_text())
    description["cell"] = "other"
    path.write_text(json.dumps(description))
    print("check: GDS without the named top cell")
    with pytest.raises(guard.InputError, match="no top cell other"):
        guard.check_cell(path)


@pytest.mark.parametrize("text, problem", [
    ('{"class": "Hand", "cell": ', "unreadable description"),
    ("[1, 2]", "not a JSON object"),
    ('{"class": "Hand", "kind": "hand", "cell": "hand", "ports": []}', "lacks params"),
    ('{"class": "Hand", "kind": "hand", "cell": "hand", "ports": [], "params": []}', "params an object"),
    ('{"class": "Hand", "kind": "hand", "cell": "hand", "ports": [], "params": {"guard": "rings"}}', "unknown guard"),
])
def test_garbled_description_fails(tmp_path, text, problem):
    path = hand_cell(tmp_path)
    path.write_text(text)
    print(f"check: garbled description, expect '{problem}'")
    with pytest.raises(guard.InputError, match=problem):
        guard.check_cell(path)


# Command line

def test_cli_passes_closed_rings(tmp_path):
    write(PAIR, tmp_path)
    write(VARACTOR, tmp_path)
    write(GuardRing(width=2e-6, height=2e-6), tmp_path)
    done = run(tmp_path)
    assert done.returncode == 0
    assert "ring closed, 1 ring, 4 sides contacted" in done.stdout
    assert "no ring asked" in done.stdout
    assert "3 descriptions, 3 passed, 0 failed, 0 errors" in done.stdout


def test_cli_fails_on_any_open_ring(tmp_path):
    good = tmp_path / "good"
    bad = tmp_path / "bad"
    write(VARACTOR, good)
    hand_cell(bad, sides=("left", "bottom", "right"))
    for order in ((good, bad), (bad, good)):
        print(f"run: {' '.join(folder.name for folder in order)}")
        done = run(*order)
        assert done.returncode == 1
        assert f"check-guard: FAIL hand: {OPEN}" in done.stdout
        assert "2 descriptions, 1 passed, 1 failed" in done.stdout


def test_cli_unreadable_inputs_exit_2(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    lost = tmp_path / "lost"
    write(VARACTOR, lost).with_suffix(".gds").unlink()
    cases = [
        ((tmp_path / "nothing",), "no such folder"),
        ((empty,), "no description found"),
        ((lost,), "GDS missing"),
        ((lost, hand_cell(tmp_path)), "GDS missing"),
    ]
    for targets, problem in cases:
        print(f"run: {problem}")
        done = run(*targets)
        assert done.returncode == 2
        assert problem in done.stdout
    print("run: no arguments")
    assert run().returncode == 2


# Ntap rings around PMOS devices

def hand_well(folder, sides=SIDES, well=True, params=None, gate=(1900, 1000, 2100, 3000)):
    """A 500 nm ntap ring in NWell around a 4 um square hole, one PMOS gate inside."""
    layout = kit.new_layout()
    top = layout.create_cell("hand")
    outer = HOLE.enlarged(RING, RING)
    boxes = {
        "left": db.Box(outer.left, 0, 0, HOLE.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, 0),
        "right": db.Box(HOLE.right, 0, outer.right, HOLE.top),
        "top": db.Box(outer.left, HOLE.top, outer.right, outer.top),
    }
    middles = {"left": (-250, 2000), "bottom": (2000, -250), "right": (4250, 2000), "top": (2000, 4250)}

    def draw(layer, box):
        top.shapes(kit.layer(layout, layer)).insert(box)

    for side in sides:
        draw("Activ", boxes[side])
        draw("Metal1", boxes[side])
        x, y = middles[side]
        draw("Cont", db.Box(x - 80, y - 80, x + 80, y + 80))
    if well:
        draw("NWell", outer.enlarged(240, 240))
    draw("Activ", db.Box(1000, 1500, 3000, 2500))
    draw("pSD", db.Box(700, 1200, 3300, 2800))
    draw("GatPoly", db.Box(*gate))

    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "hand.gds"))
    params = {"guard": "ring", "polarity": "pmos"} if params is None else params
    description = {"class": "Hand", "kind": "hand", "cell": "hand", "ports": ["vdd"], "params": params}
    path = folder / "hand.json"
    path.write_text(json.dumps(description))
    return path


def test_pmos_mirror_rings_pass(tmp_path):
    for prim in (TAIL, CASCODE):
        print(f"check: {prim.name}")
        result = guard.check_cell(write(prim, tmp_path))
        assert result.ok, result.line()
        assert (result.rings, result.sides) == (1, 4)


def test_nmos_mirror_ring_passes(tmp_path):
    prim = Mirror(w=2e-6, l=0.5e-6, reference=2, output=8, cascode="cascode")
    print(f"check: {prim.name}")
    result = guard.check_cell(write(prim, tmp_path))
    assert result.ok, result.line()


def test_hand_ntap_ring_passes(tmp_path):
    print("check: hand-drawn ntap ring in NWell, one contact per side")
    result = guard.check_cell(hand_well(tmp_path))
    assert result.ok, result.line()
    assert (result.rings, result.sides) == (1, 4)


def test_ntap_ring_with_a_missing_segment_fails(tmp_path):
    path = write(TAIL, tmp_path)
    outer, hole = ring_boxes(path)
    print("cut: a band across the ntap ring's left side")
    cut(path, ("Activ", "Metal1", "Cont"), db.Box(outer.left - 1000, hole.center().y, hole.left, hole.center().y + 600))
    result = guard.check_cell(path)
    assert not result.ok
    assert OPEN_WELL in result.line()


def test_hand_ntap_ring_without_a_side_fails(tmp_path):
    print("check: hand ntap ring without its top side")
    result = guard.check_cell(hand_well(tmp_path, sides=("left", "bottom", "right")))
    assert result.problems[0].startswith(OPEN_WELL)


def test_pmos_gate_outside_the_ntap_ring_fails(tmp_path):
    path = write(TAIL, tmp_path)
    outer, _ = ring_boxes(path)
    print("add: a PMOS gate right of the ntap ring")
    x = outer.right + 2000
    add(path, "Activ", db.Box(x, 0, x + 1000, 1000))
    add(path, "pSD", db.Box(x - 300, -300, x + 1300, 1300))
    add(path, "GatPoly", db.Box(x + 400, -200, x + 530, 1200))
    result = guard.check_cell(path)
    assert OPEN_WELL in result.line()
    assert "1 of" in result.line() and "device shapes outside" in result.line()


def test_p_diffusion_outside_the_ntap_ring_fails(tmp_path):
    path = write(CASCODE, tmp_path)
    outer, _ = ring_boxes(path)
    print("add: p+ active below the ntap ring")
    add(path, "Activ", db.Box(0, outer.bottom - 2000, 1000, outer.bottom - 1000))
    add(path, "pSD", db.Box(-300, outer.bottom - 2300, 1300, outer.bottom - 700))
    assert OPEN_WELL in guard.check_cell(path).line()


def test_ntap_ring_without_its_well_fails(tmp_path):
    print("check: hand ntap ring with no NWell")
    assert OPEN_WELL in guard.check_cell(hand_well(tmp_path, well=False)).line()


def test_ntap_ring_cut_in_pSD_fails(tmp_path):
    path = write(TAIL, tmp_path)
    outer, hole = ring_boxes(path)
    print("add: pSD across the ntap ring's right side")
    add(path, "pSD", db.Box(hole.right - 100, hole.center().y, outer.right + 100, hole.center().y + 10))
    assert OPEN_WELL in guard.check_cell(path).line()


@pytest.mark.parametrize("gate, passes", [((1900, 1000, 2100, 4000), True), ((1900, 1000, 2100, 4001), False)])
def test_pmos_gate_reaching_the_ntap_ring(tmp_path, gate, passes):
    print(f"check: hand ntap ring, gate top at {gate[3]} nm")
    result = guard.check_cell(hand_well(tmp_path, gate=gate))
    assert result.ok is passes, result.line()


def test_ntap_side_without_contacts_fails(tmp_path):
    path = write(TAIL, tmp_path)
    outer, hole = ring_boxes(path)
    print("cut: every contact of the ntap ring's top side")
    cut(path, ("Cont",), side_box(outer, hole, "top"))
    result = guard.check_cell(path)
    assert result.problems == ["no contact on the ring's top side"]


def test_ptap_ring_around_a_pmos_mirror_fails(tmp_path):
    path = write(TAIL, tmp_path)
    description = json.loads(path.read_text())
    description["params"]["polarity"] = "nmos"
    path.write_text(json.dumps(description))
    print("check: pmos mirror read as nmos, so a ptap ring is asked")
    assert OPEN in guard.check_cell(path).line()


# Tie choice

@pytest.mark.parametrize("params, tie", [
    ({"tie": "ntap"}, "ntap"),
    ({"tie": "ptap"}, "ptap"),
    ({"polarity": "pmos"}, "ntap"),
    ({"polarity": "nmos"}, "ptap"),
    ({"tie": "ptap", "polarity": "pmos"}, "ptap"),
])
def test_tie_from_params(params, tie):
    print(f"tie of {params}")
    assert guard.tie_kind(params, {}) == tie


def layer_regions(pmos: int, nmos: int) -> dict:
    """Regions of pmos and nmos gates side by side."""
    regions = {name: db.Region() for name in ("Activ", "GatPoly", "pSD")}
    for index in range(pmos + nmos):
        x = index * 2000
        regions["Activ"].insert(db.Box(x, 0, x + 1000, 1000))
        regions["GatPoly"].insert(db.Box(x + 400, -200, x + 530, 1200))
        if index < pmos:
            regions["pSD"].insert(db.Box(x - 300, -300, x + 1300, 1300))
    return regions


@pytest.mark.parametrize("pmos, nmos, tie", [(1, 0, "ntap"), (0, 1, "ptap"), (1, 1, "ptap"), (0, 0, "ptap")])
def test_tie_from_layers(pmos, nmos, tie):
    print(f"tie of {pmos} pmos and {nmos} nmos gates, no tie or polarity field")
    assert guard.tie_kind({"guard": "ring"}, layer_regions(pmos, nmos)) == tie


def test_hand_ntap_ring_without_polarity_passes(tmp_path):
    print("check: hand ntap ring, tie read from the layers")
    result = guard.check_cell(hand_well(tmp_path, params={"guard": "ring"}))
    assert result.ok, result.line()


@pytest.mark.parametrize("params, problem", [
    ({"guard": "ring", "tie": "nwell"}, "unknown tie"),
    ({"guard": "ring", "polarity": "cmos"}, "unknown polarity"),
    ({"guard": "ring", "polarity": 1}, "unknown polarity"),
])
def test_garbled_tie_fails(tmp_path, params, problem):
    path = hand_well(tmp_path, params=params)
    print(f"check: description with {params}, expect '{problem}'")
    with pytest.raises(guard.InputError, match=problem):
        guard.check_cell(path)


def test_cli_passes_pmos_and_nmos_mirrors(tmp_path):
    write(TAIL, tmp_path)
    write(Mirror(w=2e-6, l=0.5e-6, reference=2, output=8), tmp_path)
    done = run(tmp_path)
    assert done.returncode == 0
    assert "2 descriptions, 2 passed, 0 failed, 0 errors" in done.stdout


# Blocks

CASES = Path(__file__).resolve().parent / "cases" / "guard_block"
SMALL_PAIR = CrossPair(w=8e-6, nf=8)
BARE_PAIR = CrossPair(w=8e-6, nf=8, guard="none")
SMALL_TAIL = Mirror(w=2e-6, l=0.5e-6, reference=2, output=4, polarity="pmos")
FIXED = Mim(w=6e-6, l=6e-6)

# Space between placed cells, and between the cells and a block ring
SPACE = 3000


def place(layout, top, prim, name, x, y=0, cell_name=None, turn=0, mirror=False):
    """Copy the primitive's drawing into the block once and place it, named by property 1 unless name is None."""
    cell_name = cell_name or prim.name
    cell = layout.cell(cell_name)
    if cell is None:
        cell = layout.create_cell(cell_name)
        cell.copy_tree(prim.drawing.cell)
    instance = top.insert(db.CellInstArray(cell.cell_index(), db.Trans(turn, mirror, x, y)))
    if name is not None:
        instance.set_property(1, name)
    return instance


def block_files(folder, layout, described, stem="hand_block"):
    """Write the block's GDS and its description of described (instance name, primitive) pairs."""
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / f"{stem}.gds"))
    parts = {f"part{index}": prim.description() for index, (_, prim) in enumerate(described)}
    parts["placement"] = {"tank1": {"x_um": 0.0, "y_um": 0.0, "angle": 0, "mirror": False}}
    description = {
        "class": "HandBlock",
        "cell": "hand_block",
        "ports": ["vss"],
        "parts": parts,
        "instances": [{"name": name, "cell": prim.name, "nets": {}} for name, prim in described],
    }
    path = folder / f"{stem}.json"
    path.write_text(json.dumps(description))
    return path


def hand_block(folder, placed, described=None):
    """A block of (name, drawn primitive, cell name) placed left to right; described defaults to the drawn."""
    layout = kit.new_layout()
    top = layout.create_cell("hand_block")
    x = 0
    for name, prim, cell_name in placed:
        instance = place(layout, top, prim, name, x, cell_name=cell_name)
        x = instance.bbox().right + SPACE
    if described is None:
        described = [(name, prim) for name, prim, _ in placed if name is not None]
    return layout, top, block_files(folder, layout, described)


def device_box(layout, instance):
    """Bounding box of an NMOS instance's active and poly, in the block."""
    shapes = guard.flatten(layout, instance.cell, instance.cplx_trans)
    return (shapes["Activ"] + shapes["GatPoly"]).bbox()


def block_ring(layout, top, hole, sides=SIDES):
    """A 500 nm ptap ring in the top cell around hole, one contact mid-side."""
    outer = hole.enlarged(RING, RING)
    boxes = {
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
        "top": db.Box(outer.left, hole.top, outer.right, outer.top),
    }
    middle = hole.center()
    middles = {"left": (hole.left - RING // 2, middle.y), "bottom": (middle.x, hole.bottom - RING // 2),
               "right": (hole.right + RING // 2, middle.y), "top": (middle.x, hole.top + RING // 2)}
    for side in sides:
        for layer in ("Activ", "pSD", "Metal1"):
            top.shapes(kit.layer(layout, layer)).insert(boxes[side])
        x, y = middles[side]
        top.shapes(kit.layer(layout, "Cont")).insert(db.Box(x - 80, y - 80, x + 80, y + 80))


def lines(path):
    results = list(guard.check_block(path))
    for result in results:
        print(result.line())
    return {result.cell: result for result in results}


def run_block(*paths, targets=()):
    return run(*targets, *(item for path in paths for item in ("--block", path)))


# Rings of the placed copies

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_block_rings_pass(tmp_path, order):
    placed = [("Xcore", SMALL_PAIR, None), ("Xtail", SMALL_TAIL, None)]
    placed = [placed[index] for index in order]
    print(f"check: block of {', '.join(name for name, _, _ in placed)}, each with its ring")
    _, _, path = hand_block(tmp_path, placed)
    results = lines(path)
    assert list(results) == ["Xcore", "Xtail"] if order == (0, 1) else ["Xtail", "Xcore"]
    for result in results.values():
        assert result.ok and (result.rings, result.sides) == (1, 4)
        assert result.line().endswith("ring closed, 1 ring, 4 sides contacted")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_block_pair_drawn_without_its_ring_fails(tmp_path, order):
    placed = [("Xcore", BARE_PAIR, None), ("Xtail", SMALL_TAIL, None)]
    placed = [placed[index] for index in order]
    print(f"check: {BARE_PAIR.name} placed as Xcore, described as {SMALL_PAIR.name}")
    _, _, path = hand_block(tmp_path, placed, described=[("Xcore", SMALL_PAIR), ("Xtail", SMALL_TAIL)])
    results = lines(path)
    assert results["Xtail"].ok
    problems = results["Xcore"].problems
    assert problems[0] == f"placed cell {BARE_PAIR.name} is not the described {SMALL_PAIR.name}"
    assert problems[1].startswith(OPEN)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_block_pair_without_its_ring_under_the_ring_name_fails(tmp_path, order):
    placed = [("Xcore", BARE_PAIR, SMALL_PAIR.name), ("Xtail", SMALL_TAIL, None)]
    placed = [placed[index] for index in order]
    print(f"check: {BARE_PAIR.name} drawn in a cell named {SMALL_PAIR.name}")
    _, _, path = hand_block(tmp_path, placed, described=[("Xcore", SMALL_PAIR), ("Xtail", SMALL_TAIL)])
    results = lines(path)
    assert results["Xtail"].ok
    assert len(results["Xcore"].problems) == 1
    assert results["Xcore"].problems[0].startswith(OPEN)


def test_block_ring_does_not_stand_in_for_an_asked_ring(tmp_path):
    layout, top, _ = hand_block(tmp_path, [("Xcore", BARE_PAIR, SMALL_PAIR.name)])
    print("check: pair drawn without its ring, inside a block ring, described with its own ring")
    block_ring(layout, top, top.bbox().enlarged(SPACE, SPACE))
    path = block_files(tmp_path, layout, [("Xcore", SMALL_PAIR)])
    assert OPEN in lines(path)["Xcore"].line()


def test_turned_and_mirrored_copy_passes(tmp_path):
    layout = kit.new_layout()
    top = layout.create_cell("hand_block")
    for index, (turn, mirror) in enumerate([(1, False), (2, True), (3, True)]):
        place(layout, top, SMALL_TAIL, f"Xtail{index}", index * 40000, turn=turn, mirror=mirror)
    print("check: three copies of the tail, turned by 90, 180 and 270 degrees, two mirrored")
    path = block_files(tmp_path, layout, [(f"Xtail{index}", SMALL_TAIL) for index in range(3)])
    for result in lines(path).values():
        assert result.ok and (result.rings, result.sides) == (1, 4)


def test_cut_in_one_copy_fails_only_that_copy(tmp_path):
    layout, top, _ = hand_block(tmp_path, [("Xleft", SMALL_PAIR, None)])
    print("add: a second copy of the pair in a cell of its own, the ring's Metal1 cut on the left")
    cell = layout.cell(SMALL_PAIR.name)
    cut_cell = layout.create_cell("xpair_cut")
    cut_cell.copy_tree(cell)
    metal = cut_cell.shapes(kit.layer(layout, "Metal1"))
    outer = db.Region(cut_cell.begin_shapes_rec(kit.layer(layout, "Activ"))).bbox()
    kept = db.Region(metal) - db.Region(db.Box(outer.left - 10, 2000, outer.left + RING, 2600))
    metal.clear()
    metal.insert(kept)
    instance = top.insert(db.CellInstArray(cut_cell.cell_index(), db.Trans(top.bbox().right + SPACE, 0)))
    instance.set_property(1, "Xright")
    path = block_files(tmp_path, layout, [("Xleft", SMALL_PAIR), ("Xright", SMALL_PAIR)])
    results = lines(path)
    assert results["Xleft"].ok
    assert "placed cell xpair_cut is not" in results["Xright"].line()
    assert "ring Metal1 is not closed around the devices" in results["Xright"].line()


def test_part_without_a_guard_field(tmp_path):
    print(f"check: {FIXED.name} placed, no ring asked")
    _, _, path = hand_block(tmp_path, [("Xfixed", FIXED, None), ("Xcore", SMALL_PAIR, None)])
    results = lines(path)
    assert results["Xfixed"].ok and not results["Xfixed"].asked
    assert results["Xfixed"].line() == "check-guard: Xfixed no ring asked"
    assert results["Xcore"].ok


# Untied primitives in a block ring

def untied_block(folder, grow=(0, 0, 0, 0), sides=SIDES):
    """The bare pair, described with guard none, in a block ring whose hole is its devices' box grown by grow."""
    layout = kit.new_layout()
    top = layout.create_cell("hand_block")
    instance = place(layout, top, BARE_PAIR, "Xcore", 0)
    if sides:
        box = device_box(layout, instance)
        left, bottom, right, top_side = grow
        hole = db.Box(box.left - left, box.bottom - bottom, box.right + right, box.top + top_side)
        block_ring(layout, top, hole, sides)
    return block_files(folder, layout, [("Xcore", BARE_PAIR)])


def test_untied_pair_in_a_block_ring_passes(tmp_path):
    print("check: bare pair, guard none, in a block ring 1 um clear")
    result = lines(untied_block(tmp_path, grow=(1000, 1000, 1000, 1000)))["Xcore"]
    assert result.ok and result.tied
    assert result.line() == "check-guard: Xcore tied by the block's ring, 1 ring, 4 sides contacted"


# An end diffusion that runs under the ring's pSD reads as tie, so only the gate ends give a limit
@pytest.mark.parametrize("grow, passes", [
    ((0, 0, 0, 0), True),
    ((0, -5, 0, 0), False),
    ((0, 0, 0, -5), False),
])
def test_untied_pair_reaching_the_block_ring(tmp_path, grow, passes):
    print(f"check: block ring hole at the pair's active and poly box grown by {grow} nm (left, bottom, right, top)")
    result = lines(untied_block(tmp_path, grow=grow))["Xcore"]
    assert result.ok is passes, result.line()


def test_untied_pair_without_a_block_ring_fails(tmp_path):
    print("check: bare pair, guard none, no block ring")
    result = lines(untied_block(tmp_path, sides=()))["Xcore"]
    assert result.problems[0].startswith(f"guard none and the block's ring: {OPEN}")


def test_untied_pair_in_a_three_sided_block_ring_fails(tmp_path):
    print("check: bare pair in a block ring without its top side")
    result = lines(untied_block(tmp_path, grow=(1000, 1000, 1000, 1000), sides=("left", "bottom", "right")))["Xcore"]
    assert OPEN in result.line()


def test_untied_pair_tied_only_by_another_instance_fails(tmp_path):
    layout = kit.new_layout()
    top = layout.create_cell("hand_block")
    print("check: bare pair inside the ring of a placed guard ring primitive, no ring in the top cell")
    frame = GuardRing(width=60e-6, height=30e-6)
    place(layout, top, frame, "Xframe", 0)
    place(layout, top, BARE_PAIR, "Xcore", 5000, 5000)
    path = block_files(tmp_path, layout, [("Xframe", frame), ("Xcore", BARE_PAIR)])
    results = lines(path)
    assert results["Xframe"].ok and not results["Xframe"].asked
    assert OPEN in results["Xcore"].line()


# Placements that the description cannot account for

def test_instance_not_placed_fails(tmp_path):
    print("check: Xtail described but not placed")
    _, _, path = hand_block(tmp_path, [("Xcore", SMALL_PAIR, None)],
                            described=[("Xcore", SMALL_PAIR), ("Xtail", SMALL_TAIL)])
    results = lines(path)
    assert results["Xcore"].ok
    assert results["Xtail"].problems == ["not placed in hand_block"]


def test_placement_without_a_name_fails(tmp_path):
    print("check: a second pair placed with no property 1")
    _, _, path = hand_block(tmp_path, [("Xcore", SMALL_PAIR, None), (None, SMALL_PAIR, None)])
    results = lines(path)
    assert results["Xcore"].ok
    stray = [result for name, result in results.items() if name.startswith(f"{SMALL_PAIR.name} at (")]
    assert len(stray) == 1
    assert stray[0].problems == ["placed without an instance name (GDS property 1)"]


def test_placement_with_an_unknown_name_fails(tmp_path):
    print("check: a pair placed as Xghost, which the description lacks")
    _, _, path = hand_block(tmp_path, [("Xcore", SMALL_PAIR, None), ("Xghost", SMALL_PAIR, None)],
                            described=[("Xcore", SMALL_PAIR)])
    results = lines(path)
    assert results["Xcore"].ok
    assert results["Xghost"].problems == [f"placed ({SMALL_PAIR.name}) but not an instance of the description"]


def test_instance_placed_twice_fails(tmp_path):
    print("check: Xcore placed at two places")
    _, _, path = hand_block(tmp_path, [("Xcore", SMALL_PAIR, None), ("Xcore", SMALL_PAIR, None)],
                            described=[("Xcore", SMALL_PAIR)])
    assert lines(path)["Xcore"].problems == ["placed 2 times"]


def test_instance_placed_as_an_array_fails(tmp_path):
    layout = kit.new_layout()
    top = layout.create_cell("hand_block")
    cell = layout.create_cell(SMALL_PAIR.name)
    cell.copy_tree(SMALL_PAIR.drawing.cell)
    print("check: Xcore placed as a 1 by 3 array")
    step = cell.bbox().width() + SPACE
    array = top.insert(db.CellInstArray(cell.cell_index(), db.Trans(), db.Vector(step, 0), db.Vector(0, 0), 3, 1))
    array.set_property(1, "Xcore")
    path = block_files(tmp_path, layout, [("Xcore", SMALL_PAIR)])
    assert lines(path)["Xcore"].problems == ["placed 3 times"]


def test_placed_cell_of_another_primitive_fails(tmp_path):
    print(f"check: Xcore placed as {SMALL_TAIL.name}")
    _, _, path = hand_block(tmp_path, [("Xcore", SMALL_TAIL, None)], described=[("Xcore", SMALL_PAIR)])
    result = lines(path)["Xcore"]
    assert result.problems[0] == f"placed cell {SMALL_TAIL.name} is not the described {SMALL_PAIR.name}"


def test_unplaced_part_without_a_guard_field_fails(tmp_path):
    print(f"check: {FIXED.name} described, not placed")
    _, _, path = hand_block(tmp_path, [("Xcore", SMALL_PAIR, None)],
                            described=[("Xcore", SMALL_PAIR), ("Xfixed", FIXED)])
    result = lines(path)["Xfixed"]
    assert result.line() == "check-guard: FAIL Xfixed: not placed in hand_block"


# Unreadable blocks

@pytest.mark.parametrize("name, problem", [
    ("missing.json", "unreadable description"),
    ("garbled.json", "unreadable description"),
    ("not_an_object.json", "not a JSON object"),
    ("no_instances.json", "block description lacks instances"),
    ("no_parts.json", "block description lacks parts"),
    ("empty_instances.json", "no instances"),
    ("instances_object.json", "instances must be a JSON array"),
    ("unnamed_instance.json", "instance 1 needs a name and a cell"),
    ("described_twice.json", "instance Xfixed described twice"),
    ("unknown_cell.json", "cell mim_w8_l8_x1_c1 is none of the parts"),
    ("garbled_part.json", "part fixed: unknown guard"),
    ("conflicting_parts.json", "part cs: cell mim_w6_l6_x1_c1 described twice with other params"),
    ("lost.json", "GDS missing"),
])
def test_unreadable_block_fails(name, problem):
    print(f"check: {name}, expect '{problem}'")
    with pytest.raises(guard.InputError, match=problem):
        list(guard.check_block(CASES / name))


def test_block_gds_without_its_top_cell_fails(tmp_path):
    layout, top, path = hand_block(tmp_path, [("Xcore", SMALL_PAIR, None)])
    top.name = "other"
    layout.write(str(path.with_suffix(".gds")))
    print("check: block GDS whose top cell is not hand_block")
    with pytest.raises(guard.InputError, match="no top cell hand_block"):
        list(guard.check_block(path))


def test_garbled_block_gds_fails(tmp_path):
    _, _, path = hand_block(tmp_path, [("Xcore", SMALL_PAIR, None)])
    path.with_suffix(".gds").write_bytes(b"not a stream file")
    print("check: garbled block GDS")
    with pytest.raises(guard.InputError, match="unreadable GDS"):
        list(guard.check_block(path))


# Block command line

def test_cli_block_passes(tmp_path):
    _, _, path = hand_block(tmp_path, [("Xcore", SMALL_PAIR, None), ("Xtail", SMALL_TAIL, None)])
    done = run_block(path)
    assert done.returncode == 0
    assert "check-guard: Xcore ring closed, 1 ring, 4 sides contacted" in done.stdout
    assert "check-guard: 1 block, 2 instances, 2 passed, 0 failed, 0 errors" in done.stdout


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_cli_block_fails_the_bare_pair(tmp_path, order):
    placed = [("Xcore", BARE_PAIR, None), ("Xtail", SMALL_TAIL, None)]
    _, _, path = hand_block(tmp_path, [placed[index] for index in order],
                            described=[("Xcore", SMALL_PAIR), ("Xtail", SMALL_TAIL)])
    done = run_block(path)
    assert done.returncode == 1
    assert "check-guard: FAIL Xcore: placed cell" in done.stdout
    assert "check-guard: Xtail ring closed" in done.stdout
    assert "1 block, 2 instances, 1 passed, 1 failed, 0 errors" in done.stdout


def test_cli_block_and_cells_together(tmp_path):
    _, _, path = hand_block(tmp_path / "block", [("Xcore", SMALL_PAIR, None)])
    write(VARACTOR, tmp_path / "prims")
    done = run_block(path, targets=(tmp_path / "prims",))
    assert done.returncode == 0
    assert "check-guard: 1 descriptions, 1 block, 1 instances, 2 passed, 0 failed, 0 errors" in done.stdout


@pytest.mark.parametrize("name, problem", [
    ("missing.json", "unreadable description"),
    ("garbled.json", "unreadable description"),
    ("no_instances.json", "lacks instances"),
    ("lost.json", "GDS missing"),
])
def test_cli_unreadable_block_exits_2(tmp_path, name, problem):
    _, _, good = hand_block(tmp_path, [("Xcore", SMALL_PAIR, None)])
    for paths in ((CASES / name,), (good, CASES / name), (CASES / name, good)):
        print(f"run: {' '.join(path.name for path in paths)}")
        done = run_block(*paths)
        assert done.returncode == 2
        assert f"check-guard: ERROR {CASES / Path(name).stem}." in done.stdout
        assert problem in done.stdout
        assert "1 errors" in done.stdout
