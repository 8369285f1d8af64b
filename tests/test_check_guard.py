# Guard-ring check tests

import json
import subprocess
import sys

import klayout.db as db
import pytest

from desta import kit
from desta.checks import guard
from desta.prim import CrossPair, GuardRing, Inductor, Mirror, Rppd, Varactor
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
