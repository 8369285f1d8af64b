# Layout of the frequency-tripling VCO

import klayout.db as db

from desta import kit
from desta.block.board import Board, Placed, box, nm
from desta.prim.xpair import STRAP_GAP, TRACK
from desta.views.draw import nm_rule

# Widths of the tank-1, tank-2 and load routes in um, each its coil's own track
TANK1_ROUTE = 8.0
TANK2_ROUTE = 6.0
LOAD_ROUTE = 4.0

# Spacing kept between placed cells, in um
GAP = 2.5

# Least distance of each source capacitor from the block's centre line, in um
CS_INNER = 14.0

# Block's left edge, where the low-frequency ports are, the tank-1 ring's strap to vss, and the columns
# of the tap's drop to its capacitor, the tail gate, the bias current and the supply, in um from the
# tank-1 centre. They are laid out for a tank-1 row that ends at ROW_WEST and a tail mirror that ends at
# TAIL_WEST; a longer row or a wider tail moves them left.
ROW_WEST = -105.0
TAIL_WEST = -96.0
LEFT = {"edge": -170.0, "strap": -120.0, "tap": -95.0, "tailg": -112.5, "ibias": -130.0, "vdd": -124.0}

# The varactors' control strap on TopMetal2: its width, its spacing from the tank-2 lanes (the wide-line
# space of TopMetal2, over a run of more than 50 um), the rises' spacing from the tap's column and the
# lanes, the least width of each rise, and the height of the pads over each bar, in um
VTUNE_STRAP = 8.0
VTUNE_STRAP_SPACE = 5.0
VTUNE_SPACE = 2.0
VTUNE_RISER = 3.0
VTUNE_PAD = 2.7

# Column of vddb's rise from its bar to the left edge, in um
VDDB_X = -8.0

# Height of a pad on a mirror's ref or out track, on the side away from the row, in um. The track lies
# STRAP_GAP from the row, and the pad's Metal3 keeps the wide-line space (Mn.e) from the mirror's
# Metal3 slab over the row.
TRACK_PAD = (TRACK + STRAP_GAP - nm_rule("Mn_e")) / 1000

# Half height of the output stacks' pads beside the buffer, in um
OUTPUT_PAD = 1.0


def draw(vco, board: Board) -> None:
    parts = {instance.name: instance for instance in vco.wired()}
    coils = place_coils(vco, board, parts)
    core = draw_core(board, parts, coils)
    draw_tank1_sides(board, parts, core)
    shift = min(0.0, core["row_p"]["fixed"].box.left / 1000 - ROW_WEST, core["tail"].box.left / 1000 - TAIL_WEST)
    left = {name: x + shift for name, x in LEFT.items()}
    core["left"] = left
    draw_core_wiring(board, core, coils, left["edge"])
    buffer = draw_buffer(board, parts, coils)
    draw_bias(board, parts, core, buffer, coils)
    draw_links(board, core, buffer, coils)
    board.finish()


def place_coils(vco, board: Board, parts: dict) -> dict[str, Placed]:
    placed = {}
    for field, place in vco.placement.coils().items():
        left, bottom, _, _ = place.box(getattr(vco, field))
        placed[field] = board.place(parts[f"X{field}"], left * 1e6, bottom * 1e6, int(place.angle), place.mirror)
    return placed


def draw_core(board: Board, parts: dict, coils: dict) -> dict[str, Placed]:
    """The tail above the pair, the pair at the tank-1 feed, Cs at its sources above tank 2."""
    tank1, tank2 = coils["tank1"], coils["tank2"]
    top = tank1.box.bottom / 1000 - GAP
    floor = tank2.box.top / 1000 + GAP

    # Tail mirror under the tank-1 feed, the pair under it
    tail_cell = board.part_cell(parts["Xtail"].part)[0].bbox()
    tail = board.place(parts["Xtail"], -tail_cell.width() / 2000, top - tail_cell.height() / 1000)
    pair_cell = board.part_cell(parts["Xcore"].part)[0].bbox()
    pair_top = tail.box.bottom / 1000 - GAP
    core = board.place(parts["Xcore"], -pair_cell.width() / 2000, pair_top - pair_cell.height() / 1000)
    placed = {"tail": tail, "core": core}

    # Source capacitors between the pair and tank 2, beside the tank-2 feed
    cs_cell = board.part_cell(parts["Xcs_p"].part)[0].bbox()
    if floor + cs_cell.height() / 1000 > core.box.bottom / 1000 - GAP:
        raise ValueError(f"Cs ({cs_cell.height() / 1000:g} um tall) does not fit between the pair and tank 2, "
                         f"{core.box.bottom / 1000 - GAP - floor:g} um")
    cs_inner = max(CS_INNER, tank2.pin("la").right / 1000 + GAP)
    for side, sign in (("p", 1), ("n", -1)):
        x = cs_inner if sign > 0 else -cs_inner - cs_cell.width() / 1000
        placed[f"cs_{side}"] = board.place(parts[f"Xcs_{side}"], x, floor, 0, False)
    cs_outer = cs_inner + cs_cell.width() / 1000

    # Tank-1 feeds down to the t1 buses over the tail
    bus_top = top + GAP - 1.0
    bus_bottom = bus_top - TANK1_ROUTE
    for side, sign in (("p", -1), ("n", 1)):
        feed = tank1.pin("la" if sign < 0 else "lb")
        board.rect("TopMetal1", db.Box(feed.left, nm(bus_bottom), feed.right, feed.top))
    placed["bus"] = (bus_bottom, bus_top)

    # Pair drains out at the ends on Metal2, sources on Metal3, each up to TopMetal1
    for side, sign in (("p", -1), ("n", 1)):
        drain = core.pin("da" if sign < 0 else "db")
        source = core.pin("sb" if sign < 0 else "sa")
        end_drain = drain.left if sign < 0 else drain.right
        end_source = source.left if sign < 0 else source.right
        # Stacks past the pair's ends, the sources' beyond Cs and the drains' beyond the sources'
        source_inner = max(abs(end_source) / 1000 + 3.5, cs_outer + 0.5)
        drain_inner = max(abs(end_drain) / 1000 + 11.5, source_inner + 7.7)
        source_stack = (sign * source_inner, sign * (source_inner + 3.0))
        drain_stack = (sign * drain_inner, sign * (drain_inner + 3.0))

        # Drain: Metal2 past the source stack, then a stack to TopMetal1 and up to the bus
        middle = drain.center().y / 1000
        board.wire("Metal2", end_drain / 1000, drain.bottom / 1000, drain_stack[1], drain.top / 1000)
        pad = box(drain_stack[0], middle - 1.5, drain_stack[1], middle + 1.5)
        board.stack(pad, "Metal2", "TopMetal1", first=box(drain_stack[0], drain.bottom / 1000,
                                                          drain_stack[1], drain.top / 1000))
        outer = min(drain_stack) - (TANK1_ROUTE - 3.0) if sign < 0 else min(drain_stack)
        feed = tank1.pin("la" if sign < 0 else "lb")
        inner = feed.right / 1000 if sign < 0 else feed.left / 1000
        board.wire("TopMetal1", outer, middle - 1.5, outer + TANK1_ROUTE, bus_top)
        placed[f"column_{'p' if sign < 0 else 'n'}"] = (outer, outer + TANK1_ROUTE)
        board.wire("TopMetal1", outer if sign < 0 else inner, bus_bottom,
                   inner if sign < 0 else outer + TANK1_ROUTE, bus_top)

        # Source: Metal3 out, stack to TopMetal1, down over Cs to the tank-2 feed
        middle = source.center().y / 1000
        board.wire("Metal3", end_source / 1000, source.bottom / 1000, source_stack[1], source.top / 1000)
        pad = box(source_stack[0], middle - 1.5, source_stack[1], middle + 1.5)
        board.stack(pad, "Metal3", "TopMetal1", first=box(source_stack[0], source.bottom / 1000,
                                                          source_stack[1], source.top / 1000))
        feed = tank2.pin("lb" if sign < 0 else "la")
        cs = placed[f"cs_{'n' if sign < 0 else 'p'}"].pin("top")
        run_top = cs.top / 1000
        run_bottom = run_top - TANK2_ROUTE
        near = feed.left / 1000 if sign > 0 else feed.right / 1000
        far = max(source_stack) if sign > 0 else min(source_stack)
        board.wire("TopMetal1", min(source_stack), middle + 1.5, max(source_stack), run_bottom)
        board.wire("TopMetal1", near, run_bottom, far, run_top)
        board.rect("TopMetal1", db.Box(feed.left, feed.bottom, feed.right, nm(run_top)))
        placed[f"run_{'n' if sign < 0 else 'p'}"] = (min(near, far), max(near, far), run_bottom, run_top)
        board.label(f"s1{'n' if sign < 0 else 'p'}", "TopMetal1", box(near, run_bottom, far, run_top))
    return placed


def draw_tank1_sides(board: Board, parts: dict, core: dict) -> None:
    """Bank, bleed, varactor and fixed MIM of each tank-1 node in a row beside the pair, under one bus."""
    floor = core["cs_p"].box.bottom / 1000
    bus_bottom, bus_top = core["bus"]
    pair = core["core"].box
    for side, sign in (("p", -1), ("n", 1)):
        turn, mirror = (0, False) if sign < 0 else (180, True)
        column = core[f"column_{side}"]
        reach = max(abs(pair.left if sign < 0 else pair.right) / 1000 + 19.5, max(map(abs, column)) + 2.6)
        edge = sign * reach
        row = core.setdefault(f"row_{side}", {})
        for field in ("bank", "bleed", "varactor", "fixed"):
            cell = board.part_cell(parts[f"X{field}_{side}"].part)[0].bbox()
            width = cell.width() / 1000
            x = edge - width if sign < 0 else edge
            row[field] = board.place(parts[f"X{field}_{side}"], x, floor, turn, mirror)
            edge += sign * (width + GAP)

        # One TopMetal1 run over the row, joined to the drain column, with the varactor gates stacked up
        fixed = row["fixed"].box
        outer = fixed.left / 1000 if sign < 0 else fixed.right / 1000
        inner = column[1] if sign < 0 else column[0]
        gate = row["varactor"].pin("g")
        middle = gate.center().y / 1000
        run = box(outer, middle - 1.5, inner, middle - 1.5 + TANK1_ROUTE)
        board.rect("TopMetal1", run)
        board.wire("TopMetal1", column[0], run.top / 1000, column[1], bus_bottom)
        board.stack(box(gate.left / 1000 + 0.5, middle - 1.0, gate.right / 1000 - 0.5, middle + 1.0),
                    "Metal1", "TopMetal1", first=gate)

        # Bottom plates of the bank to the bleed resistor on Metal5
        plates = row["bank"].pin("bottom")
        end = row["bleed"].pin("a")
        lead = box(end.left / 1000 - 0.4, end.bottom / 1000 - 0.4, end.right / 1000 + 0.4, end.top / 1000 + 0.4)
        board.stack(lead, "Metal1", "Metal5", first=end)
        near = plates.left if sign < 0 else plates.right
        board.rect("Metal5", db.Box(min(near, lead.left), plates.bottom, max(near, lead.right), plates.top))
        board.rect("Metal5", db.Box(lead.left, lead.bottom, lead.right, plates.top))
        board.label(f"bp{side}", "Metal5", plates)


def draw_core_wiring(board: Board, core: dict, coils: dict, left_edge: float) -> None:
    """The vss rail under the core row, the switch and tuning lines to the left edge, and the tap."""
    floor = core["cs_p"].box.bottom / 1000
    ring = (floor + 0.03, floor + 0.53)
    rows = {side: core[f"row_{side}"] for side in ("p", "n")}
    strap = core["left"]["strap"]
    west = strap - 1.0
    east = rows["n"]["fixed"].box.right / 1000

    # Rail on Metal2 over the rings' bottom sides, with the fixed and source capacitors' plates on it
    rail = board.wire("Metal2", west, ring[0], east, ring[1])
    board.label("vss", "Metal2", rail)
    for side in ("p", "n"):
        for field in ("bank", "bleed", "varactor"):
            cell = rows[side][field].box
            board.cut("Metal1", box(cell.left / 1000 + 0.3, ring[0], cell.right / 1000 - 0.3, ring[1]))
        for plate in (rows[side]["fixed"].pin("bottom"), core[f"cs_{side}"].pin("bottom")):
            board.stack(box(plate.left / 1000 + 0.6, floor, plate.right / 1000 - 0.6, ring[1]), "Metal2", "Metal5")

        # Bleed resistor's far end to its own ring
        end = rows[side]["bleed"].pin("b")
        lead = box(end.left / 1000 - 0.05, ring[0], end.right / 1000 + 0.05, end.top / 1000 + 0.1)
        board.rect("Metal2", lead)
        board.cut("Metal1", db.Box(lead.left, end.bottom, lead.right, end.top))

    # Pair ring and the tank-2 centre tap down to the rail on one Metal2 strap
    pair = core["core"].box
    tap2 = coils["tank2"].pin("lc")
    board.stack(box(-2.5, tap2.bottom / 1000 + 0.2, 2.5, coils["tank2"].box.top / 1000 - 0.05), "Metal1",
                "TopMetal2")
    board.wire("Metal2", -1.0, tap2.bottom / 1000 + 0.2, 1.0, pair.bottom / 1000 + 0.53)
    board.cut("Metal1", box(-1.0, pair.bottom / 1000 + 0.03, 1.0, pair.bottom / 1000 + 0.53))

    # Tank-1 ring down to the rail beside the row, on the ring however far the row reaches
    ring1 = coils["tank1"].box.bottom / 1000
    coil_left = coils["tank1"].box.left / 1000
    if strap - 1.0 >= coil_left + 1.0:
        board.wire("Metal2", strap - 1.0, ring[0], strap + 1.0, ring1 + 0.53)
        board.cut("Metal1", box(strap - 1.0, ring1 + 0.03, strap + 1.0, ring1 + 0.53))
    else:
        # Left of the coil, which a wide tail leaves no way under: rise past the ring's corner and land
        # on its left side
        board.wire("Metal2", strap - 1.0, ring[0], strap + 1.0, ring1 + 2.5)
        board.wire("Metal2", strap - 1.0, ring1 + 0.5, coil_left + 0.53, ring1 + 2.5)
        board.cut("Metal1", box(coil_left + 0.03, ring1 + 0.5, coil_left + 0.53, ring1 + 2.5))

    # Switch on Metal3 and tuning on Metal4, each along the bottom to the left edge
    lines = (floor - 2.0, floor - 1.4)
    risers = draw_vtune_strap(board, core, coils)
    for net, field, port, metal in (("sw", "bank", "sw", "Metal3"), ("vtune", "varactor", "c", "Metal4")):
        for side in ("p", "n"):
            bar = rows[side][field].pin(port)
            if net == "vtune":
                # Drop from the strap's rise, which already holds Metal1 to Metal4 over the bar
                start = risers[side][0] + 0.5 if side == "p" else risers[side][1] - 2.5
                board.wire(metal, start + 0.7, lines[0], start + 1.3, bar.top / 1000)
                continue
            start = bar.left / 1000 + 0.5 if side == "p" else bar.right / 1000 - 2.5
            pad = box(start, bar.bottom / 1000 - 0.1, start + 2.0, bar.top / 1000 - 0.03)
            board.stack(pad, "Metal1", metal, first=bar)
            board.wire(metal, start + 0.7, lines[0], start + 1.3, pad.top / 1000)
        line = board.wire(metal, left_edge, lines[0], east, lines[1])
        board.label(net, metal, box(left_edge, lines[0], left_edge + 1.0, lines[1]), pin=True)

    # Tank-1 centre tap: TopMetal2 down to Metal5 between the feeds, then over the tail to its output
    tail = core["tail"]
    tap1 = coils["tank1"].pin("lc")
    out = tail.pin("out")
    drop = box(tap1.left / 1000, out.top / 1000 + 0.6, tap1.right / 1000, tap1.top / 1000)
    board.rect("TopMetal2", drop)
    board.stack(box(-2.5, drop.bottom / 1000, 2.5, drop.bottom / 1000 + 2.5), "Metal5", "TopMetal2")
    board.wire("Metal5", -2.5, out.bottom / 1000, 12.0, drop.bottom / 1000 + 2.5)
    board.stack(box(9.0, out.bottom / 1000, 12.0, out.top / 1000), "Metal2", "Metal5", first=out)
    board.label("tap", "TopMetal2", drop)
    core["tap"] = drop


def draw_vtune_strap(board: Board, core: dict, coils: dict) -> dict[str, tuple[float, float]]:
    """The two varactors' control bars joined on one TopMetal2 strap over the core band; the span of
    each bar's rise, in um.

    The varactors' differential current flows from one side's control bar to the other's, so the
    path between the bars is in series with the tank. Each bar rises on TopMetal2 between the tap's
    column and the tank-2 lane, and the strap runs above the lanes from one side to the other.
    """
    tank2 = coils["tank2"].box
    run_top = core["cs_p"].pin("top").top / 1000
    lane_top = run_top - TANK2_ROUTE + 3.0
    strap = (lane_top + VTUNE_STRAP_SPACE, lane_top + VTUNE_STRAP_SPACE + VTUNE_STRAP)
    risers = {}
    for side, sign in (("p", -1), ("n", 1)):
        bar = core[f"row_{side}"]["varactor"].pin("c")
        riser = riser_span(bar, tank2, core["left"]["tap"], sign)
        if riser[1] - riser[0] < VTUNE_RISER:
            raise ValueError(f"the varactor's control bar on the {side} side leaves {riser[1] - riser[0]:.2f} um "
                             f"for its rise to the vtune strap beside the tank-2 lane and the tap's column, "
                             f"under {VTUNE_RISER:g} um")

        # Every metal to TopMetal1 over the bar's whole length, TopMetal2 over the rise
        top = bar.bottom / 1000 + VTUNE_PAD
        board.stack(box(bar.left / 1000 + 0.5, bar.bottom / 1000 - 0.1, bar.right / 1000 - 0.5, top), "Metal1",
                    "TopMetal1", first=bar)
        board.stack(box(riser[0], bar.bottom / 1000 - 0.1, riser[1], top), "TopMetal1", "TopMetal2")
        board.wire("TopMetal2", riser[0], bar.bottom / 1000 - 0.1, riser[1], strap[1])
        risers[side] = riser
    line = board.wire("TopMetal2", risers["p"][0], strap[0], risers["n"][1], strap[1])
    board.label("vtune", "TopMetal2", line)
    return risers


def riser_span(bar: db.Box, tank2: db.Box, tap: float, sign: int) -> tuple[float, float]:
    """The span over a control bar, in um, outside the tank-2 lane on its side, whose TopMetal2 runs in
    from the source route above the bar, and on the left clear of the tap's TopMetal2 column."""
    west, east = bar.left / 1000 + 0.5, bar.right / 1000 - 0.5
    if sign < 0:
        return max(west, tap + 1.5 + VTUNE_SPACE), min(east, tank2.left / 1000 - 4.5 - VTUNE_SPACE)
    return max(west, tank2.right / 1000 + 4.5 + VTUNE_SPACE), east


def draw_buffer(board: Board, parts: dict, coils: dict) -> dict:
    """The buffer pair at the load coil's feed, its tail mirror above it, and each side's load resistor,
    gate resistor and coupling capacitor beside it."""
    load = coils["load"]
    base = load.box.top / 1000 + GAP
    cell = board.part_cell(parts["Xbuffer"].part)[0].bbox()
    buffer = board.place(parts["Xbuffer"], -cell.width() / 2000, base)
    supply_bar = (base + 7.0, base + 12.6)
    cell = board.part_cell(parts["Xbuffer_tail"].part)[0].bbox()
    tail = board.place(parts["Xbuffer_tail"], -cell.width() / 2000, supply_bar[1] + GAP)
    placed = {"buffer": buffer, "tail": tail}
    ring = (base + 0.03, base + 0.53)

    # The gate lines on Metal4 run between the output stacks' pads and the load resistors' far pads,
    # one wide-line space (Mn.e) from each
    space = kit.rule("Mn_e")
    outputs = max(buffer.pin(port).center().y for port in ("da", "db")) / 1000 + OUTPUT_PAD
    bg_line = (outputs + space, supply_bar[0] - space)

    for side, sign in (("p", 1), ("n", -1)):
        out = buffer.pin("da" if sign > 0 else "db")
        gate = buffer.pin("gb" if sign > 0 else "ga")
        end = (out.right if sign > 0 else out.left) / 1000
        feed = load.pin("la" if sign > 0 else "lb")

        # Output: Metal2 out to a stack, TopMetal1 down to the load feed
        stack_x = sorted((end + sign * 6.0, end + sign * 9.0))
        middle = out.center().y / 1000
        board.wire("Metal2", end, out.bottom / 1000, stack_x[1] if sign > 0 else stack_x[0], out.top / 1000)
        board.stack(box(stack_x[0], middle - OUTPUT_PAD, stack_x[1], middle + OUTPUT_PAD), "Metal2", "TopMetal1",
                    first=box(stack_x[0], out.bottom / 1000, stack_x[1], out.top / 1000))
        column = sorted((stack_x[0] if sign > 0 else stack_x[1], stack_x[0] + sign * LOAD_ROUTE
                         if sign > 0 else stack_x[1] - LOAD_ROUTE))
        board.wire("TopMetal1", column[0], feed.bottom / 1000, column[1], middle + OUTPUT_PAD)
        reach = sorted((feed.left / 1000 if sign > 0 else feed.right / 1000, column[1] if sign > 0 else column[0]))
        board.wire("TopMetal1", reach[0], feed.bottom / 1000, reach[1], feed.bottom / 1000 + LOAD_ROUTE)

        # Load resistor beside the output, its far end up to the vddb bar on TopMetal2
        x = column[1] + GAP + 1.0 if sign > 0 else column[0] - GAP - 1.0 - 6.46
        resistor = board.place(parts[f"Xload_r_{side}"], x, base)
        near = resistor.pin("a")
        board.stack(box(near.left / 1000, near.bottom / 1000 - 0.2, near.right / 1000, near.bottom / 1000 + 1.8),
                    "Metal1", "TopMetal1", first=near)
        span = sorted((column[0] if sign > 0 else column[1], near.right / 1000 if sign > 0 else near.left / 1000))
        board.wire("TopMetal1", span[0], feed.bottom / 1000, span[1], near.bottom / 1000 + 1.8)
        far = resistor.pin("b")
        board.stack(box(far.left / 1000, supply_bar[0], far.right / 1000, supply_bar[0] + 2.1),
                    "Metal1", "TopMetal2", first=far)

        # Gate: Metal2 out, up to Metal4, along the top of the buffer to the gate resistor and coupling capacitor
        gate_end = (gate.right if sign > 0 else gate.left) / 1000
        gate_x = sorted((gate_end + sign * 1.5, gate_end + sign * 3.5))
        board.wire("Metal2", gate_end, gate.bottom / 1000, gate_x[1] if sign > 0 else gate_x[0], gate.top / 1000)
        board.stack(box(gate_x[0], gate.bottom / 1000, gate_x[1], gate.top / 1000 + 0.4), "Metal2", "Metal4",
                    first=box(gate_x[0], gate.bottom / 1000, gate_x[1], gate.top / 1000))
        board.wire("Metal4", gate_x[0], gate.bottom / 1000, gate_x[1], bg_line[1])
        x = resistor.box.right / 1000 + GAP if sign > 0 else resistor.box.left / 1000 - GAP - 2.96
        bias = board.place(parts[f"Xgate_bias_{side}"], x, base, 180, False)
        lower = bias.pin("b")
        board.stack(box(lower.left / 1000 - 0.2, lower.bottom / 1000 - 0.2, lower.right / 1000 + 0.2,
                        lower.top / 1000 + 0.2), "Metal1", "Metal4", first=lower)
        board.wire("Metal4", lower.left / 1000 - 0.2, lower.bottom / 1000 - 0.2, lower.right / 1000 + 0.2,
                   bg_line[1])
        upper = bias.pin("a")
        board.stack(box(upper.center().x / 1000 - 1.1, supply_bar[1] - 2.1, upper.center().x / 1000 + 1.1,
                        supply_bar[1]), "Metal1", "TopMetal2", first=upper)

        # Coupling capacitor outside the gate resistor, its top plate reached past its inner side
        x = bias.box.right / 1000 + 5.0 if sign > 0 else bias.box.left / 1000 - 5.0 - 11.2
        cap = board.place(parts[f"Xcoupling_{side}"], x, base, 0 if sign > 0 else 180, sign < 0)
        plate = cap.pin("top")
        hop = sorted(((cap.box.left if sign > 0 else cap.box.right) / 1000 - sign * 0.3,
                      (cap.box.left if sign > 0 else cap.box.right) / 1000 - sign * 2.6))
        line = sorted((gate_x[0] if sign > 0 else gate_x[1], hop[1] if sign > 0 else hop[0]))
        board.wire("Metal4", line[0], bg_line[0], line[1], bg_line[1])
        board.stack(box(hop[0], bg_line[0] - 0.3, hop[1], bg_line[0] + 2.0), "Metal4", "TopMetal1")
        inside = sorted((hop[0] if sign > 0 else hop[1], plate.left / 1000 + 1.0 if sign > 0
                         else plate.right / 1000 - 1.0))
        board.wire("TopMetal1", inside[0], bg_line[0] - 0.3, inside[1], plate.top / 1000)
        board.label(f"bg{side}", "Metal4", box(line[0], bg_line[0], line[1], bg_line[1]))
        placed[f"cap_{side}"] = cap
        placed[f"load_r_{side}"] = resistor
        placed[f"gate_bias_{side}"] = bias

    # Supply bar of vddb on TopMetal2 over the buffer, from the load's centre tap
    tap = load.pin("lc")
    board.rect("TopMetal2", db.Box(tap.left, tap.bottom, tap.right, nm(supply_bar[1])))
    west = placed["gate_bias_n"].box.left / 1000 - 0.5
    east = placed["gate_bias_p"].box.right / 1000 + 0.5
    bar = board.wire("TopMetal2", west, supply_bar[0], east, supply_bar[1])
    board.label("vddb", "TopMetal2", bar)
    placed["vddb"] = bar
    placed["ring"] = ring
    return placed


def draw_bias(board: Board, parts: dict, core: dict, buffer: dict, coils: dict) -> None:
    """Tail filter, tap capacitor and bias mirror in the column left of tank 2; the supplies and the
    low-frequency ports at the block's left edge."""
    left = core["left"]
    edge = left["edge"]
    tail = core["tail"]
    floor = core["cs_p"].box.bottom / 1000
    band_b = buffer["ring"][0] - 0.03
    column_top = floor - 4.0

    # Tap capacitor under the tap's TopMetal2 drop, filter capacitor left of it
    cell = board.part_cell(parts["Xtap_c"].part)[0].bbox()
    tap_c = board.place(parts["Xtap_c"], left["tap"] - cell.width() / 2000, column_top - cell.height() / 1000)
    cell = board.part_cell(parts["Xfilter_c"].part)[0].bbox()
    filter_c = board.place(parts["Xfilter_c"], edge + 2.0, column_top - cell.height() / 1000)
    cell = board.part_cell(parts["Xfilter_r"].part)[0].bbox()
    filter_r = board.place(parts["Xfilter_r"], edge + 2.0,
                           filter_c.box.bottom / 1000 - GAP - cell.width() / 1000, 90, False)
    cell = board.part_cell(parts["Xbias"].part)[0].bbox()
    mirror = board.place(parts["Xbias"], filter_r.box.right / 1000 + 6.0, filter_r.box.bottom / 1000 + 8.0)

    # Tap: TopMetal2 from the drop over the tail, down onto the tap capacitor's plate
    drop = core["tap"]
    plate = tap_c.pin("top")
    board.wire("TopMetal2", left["tap"] - 1.5, drop.bottom / 1000, drop.right / 1000, drop.bottom / 1000 + 3.0)
    board.wire("TopMetal2", left["tap"] - 1.5, plate.bottom / 1000 - 3.0, left["tap"] + 1.5, drop.bottom / 1000 + 3.0)
    board.stack(box(left["tap"] - 1.5, plate.bottom / 1000 - 3.0, left["tap"] + 1.5, plate.top / 1000), "TopMetal1",
                "TopMetal2")

    # Tail gate: Metal4 from its pin over the tail, Metal5 down to the filter capacitor's plate
    gate = tail.pin("gate")
    line = (gate.bottom / 1000, gate.top / 1000)
    board.wire("Metal4", left["tailg"] - 1.0, line[0], gate.right / 1000, line[1])
    board.stack(box(left["tailg"] - 1.0, line[0] - 0.5, left["tailg"] + 1.0, line[1] + 0.5), "Metal4", "Metal5")
    top = filter_c.pin("top")
    board.wire("Metal5", left["tailg"] - 1.0, top.top / 1000 + 0.5, left["tailg"] + 1.0, line[1] + 0.5)
    board.stack(box(left["tailg"] - 1.0, top.top / 1000 + 0.5, left["tailg"] + 1.0, top.top / 1000 + 2.5), "Metal5",
                "TopMetal1")
    board.wire("TopMetal1", top.right / 1000 - 3.0, top.bottom / 1000, left["tailg"] + 1.0, top.top / 1000 + 2.5)
    board.label("tailg", "Metal4", box(left["tailg"] - 1.0, line[0], gate.right / 1000, line[1]))

    # Filter resistor's ends: b up to the filter capacitor on TopMetal1, a to the ibias line on Metal5
    for port, net in (("b", "tailg"), ("a", "ibias")):
        end = filter_r.pin(port)
        middle = end.center()
        pad = box(middle.x / 1000 - 1.1, middle.y / 1000 - 1.1, middle.x / 1000 + 1.1, middle.y / 1000 + 1.1)
        board.stack(pad, "Metal1", "TopMetal1" if net == "tailg" else "Metal5", first=end)
        if net == "tailg":
            board.wire("TopMetal1", pad.left / 1000, pad.bottom / 1000, pad.right / 1000,
                       filter_c.box.bottom / 1000 + 4.0)
        else:
            board.wire("Metal5", pad.left / 1000, pad.bottom / 1000, left["ibias"] + 1.0, pad.top / 1000)
            board.stack(box(left["ibias"] - 1.0, pad.bottom / 1000, left["ibias"] + 1.0, pad.top / 1000), "Metal5",
                        "TopMetal2")
            board.wire("TopMetal2", left["ibias"] - 1.0, pad.bottom / 1000, left["ibias"] + 1.0,
                       tail.box.bottom / 1000)

    # Bias current: Metal3 out of the tail's reference, Metal4 to the port, Metal5 down to the filter and mirror
    reference = tail.pin("ref")
    low, high = reference.bottom / 1000, reference.bottom / 1000 + TRACK_PAD
    start = reference.left / 1000 + 0.3
    board.stack(box(start, low, start + 1.0, high), "Metal2", "Metal3", first=reference)
    board.wire("Metal3", tail.box.left / 1000 - 4.5, low, start + 1.0, high)
    board.stack(box(tail.box.left / 1000 - 4.5, low - 0.4, tail.box.left / 1000 - 2.5, high + 0.4), "Metal3",
                "Metal4")
    board.wire("Metal4", edge, low - 0.4, tail.box.left / 1000 - 2.5, high + 0.4)
    board.label("ibias", "Metal4", box(edge, low - 0.4, edge + 1.0, high + 0.4), pin=True)

    # The ibias column runs on TopMetal2 over the filter capacitor, whose bottom plate is vdd
    board.stack(box(left["ibias"] - 1.0, high - 1.6, left["ibias"] + 1.0, high + 0.4), "Metal4", "TopMetal2")
    mirror_ref = mirror.pin("ref")
    board.stack(box(left["ibias"] - 1.0, mirror_ref.bottom / 1000, left["ibias"] + 1.0,
                    mirror_ref.bottom / 1000 + TRACK_PAD),
                "Metal2", "Metal4", first=mirror_ref)
    foot = box(left["ibias"] - 1.0, mirror_ref.bottom / 1000, left["ibias"] + 1.0, mirror_ref.bottom / 1000 + 2.0)
    board.stack(foot, "Metal4", "TopMetal2")
    board.wire("TopMetal2", left["ibias"] - 1.0, foot.bottom / 1000, left["ibias"] + 1.0, high + 0.4)

    # Supply: the tail's ring out on Metal1, Metal5 to the port and down to the filter capacitor and mirror
    ring = tail.box
    rail = (ring.bottom / 1000 + 3.0, ring.bottom / 1000 + 5.0)
    board.wire("Metal1", ring.left / 1000 - 3.0, rail[0], ring.left / 1000 + 0.5, rail[1])
    board.stack(box(ring.left / 1000 - 3.0, rail[0], ring.left / 1000 - 1.0, rail[1]), "Metal1", "Metal3")
    board.wire("Metal3", edge, rail[0], ring.left / 1000 - 1.0, rail[1])
    board.label("vdd", "Metal3", box(edge, rail[0], edge + 1.0, rail[1]), pin=True)
    board.stack(box(left["vdd"] - 1.0, rail[0], left["vdd"] + 1.0, rail[1]), "Metal3", "Metal5")
    board.wire("Metal5", left["vdd"] - 1.0, mirror.box.top / 1000 - 0.5, left["vdd"] + 1.0, rail[1])
    supply = mirror.box
    board.stack(box(left["vdd"] - 1.0, supply.top / 1000 - 0.5, left["vdd"] + 1.0, supply.top / 1000 - 0.27),
                "Metal1", "Metal5")

    # Mirror output down to the buffer tail's reference on Metal4
    out = mirror.pin("out")
    board.stack(box(out.left / 1000 + 0.5, out.top / 1000 - TRACK_PAD, out.left / 1000 + 1.5, out.top / 1000),
                "Metal2", "Metal4", first=out)
    target = buffer["tail"].pin("ref")
    board.wire("Metal4", out.left / 1000 + 0.5, target.bottom / 1000, out.left / 1000 + 1.5, out.top / 1000)
    board.wire("Metal4", out.left / 1000 + 0.5, target.bottom / 1000, target.left / 1000 + 1.3,
               target.bottom / 1000 + TRACK_PAD)
    board.stack(box(target.left / 1000 + 0.3, target.bottom / 1000, target.left / 1000 + 1.3,
                    target.bottom / 1000 + TRACK_PAD), "Metal2", "Metal4", first=target)
    board.label("bref", "Metal4", box(out.left / 1000 + 0.5, target.bottom / 1000, out.left / 1000 + 1.5,
                                      target.bottom / 1000 + TRACK_PAD))

    # Buffer tail: the pair's common source up to the mirror's output on Metal4
    common = buffer["buffer"].pin("tail")
    output = buffer["tail"].pin("out")
    board.stack(box(-1.0, common.bottom / 1000, 1.0, common.top / 1000), "Metal3", "Metal4")
    board.wire("Metal4", -1.0, common.bottom / 1000, 1.0, output.top / 1000)
    board.stack(box(-1.0, output.top / 1000 - TRACK_PAD, 1.0, output.top / 1000), "Metal2", "Metal4", first=output)
    board.label("btail", "Metal4", box(-1.0, common.top / 1000, 1.0, output.bottom / 1000))

    # vss: both rails to the port on one Metal2 strap at the left edge, with the column's parts on it
    rails = (floor + 0.03, band_b + 0.03)
    board.wire("Metal2", edge, rails[1], edge + 1.0, rails[0] + 0.5)
    board.wire("Metal2", edge, rails[0], left["strap"], rails[0] + 0.5)
    board.wire("Metal2", edge, rails[1], buffer["cap_n"].box.left / 1000, rails[1] + 0.5)
    board.label("vss", "Metal2", box(edge, rails[1], edge + 1.0, rails[1] + 0.5), pin=True)
    resistor_ring = filter_r.box
    board.wire("Metal2", edge, resistor_ring.bottom / 1000 + 0.03, resistor_ring.left / 1000 + 0.53,
               resistor_ring.bottom / 1000 + 1.0)
    board.cut("Metal1", box(resistor_ring.left / 1000 + 0.03, resistor_ring.bottom / 1000 + 0.03,
                            resistor_ring.left / 1000 + 0.53, resistor_ring.bottom / 1000 + 1.0))
    bottom = tap_c.pin("bottom")
    board.stack(box(bottom.left / 1000 + 1.0, bottom.bottom / 1000, bottom.right / 1000 - 1.0,
                    bottom.top / 1000), "Metal2", "Metal5")
    board.wire("Metal2", edge, bottom.bottom / 1000, bottom.left / 1000 + 1.0, bottom.bottom / 1000 + 0.5)


def draw_links(board: Board, core: dict, buffer: dict, coils: dict) -> None:
    """Tank-2 nodes around tank 2 to the coupling capacitors, the rings of band B to vss, and the RF pins."""
    tank2 = coils["tank2"].box
    base = buffer["ring"][0] - 0.03
    for side, sign in (("p", 1), ("n", -1)):
        run = core[f"run_{side}"]
        lane = (tank2.right / 1000 + 2.5) if sign > 0 else (tank2.left / 1000 - 4.5)
        lane = (lane, lane + 2.0)

        # TopMetal2 out of the source run, down beside tank 2, in under the coupling capacitor's stack
        board.stack(box(run[0], run[2], run[0] + 3.0, run[2] + 3.0) if sign > 0 else
                    box(run[1] - 3.0, run[2], run[1], run[2] + 3.0), "TopMetal1", "TopMetal2")
        near = run[0] if sign > 0 else run[1]
        board.wire("TopMetal2", near, run[2], lane[1] if sign > 0 else lane[0], run[2] + 3.0)
        cap = buffer[f"cap_{side}"]
        plate = cap.pin("bottom")
        outer = (cap.box.right / 1000 + 2.5) if sign > 0 else (cap.box.left / 1000 - 5.5)
        stack = box(outer, base, outer + 3.0, base + 3.0)
        board.wire("TopMetal2", lane[0], base, lane[1], run[2] + 3.0)
        board.wire("TopMetal2", min(outer, lane[0]), base, max(outer + 3.0, lane[1]), base + 3.0)
        board.stack(stack, "Metal5", "TopMetal2")
        board.wire("Metal5", min(plate.left / 1000, outer), plate.bottom / 1000, max(plate.right / 1000, outer + 3.0),
                   plate.top / 1000)

        # Load and buffer-tail rings to the vss rail
        ring = buffer["ring"]
        x = (buffer["tail"].box.right / 1000 - 1.5) if sign > 0 else (buffer["tail"].box.left / 1000 + 0.5)
        bottom = buffer["tail"].box.bottom / 1000
        board.wire("Metal2", x, ring[0], x + 1.0, bottom + 0.53)
        board.cut("Metal1", box(x, bottom + 0.03, x + 1.0, bottom + 0.53))
        load_top = coils["load"].box.top / 1000
        x = 60.0 * sign
        board.wire("Metal2", x - 0.5, load_top - 0.53, x + 0.5, ring[1])
        board.cut("Metal1", box(x - 0.5, load_top - 0.53, x + 0.5, load_top - 0.03))

    # Rail across band B, over every ring's bottom side there
    ring = buffer["ring"]
    east = buffer["cap_p"].box.right / 1000
    board.wire("Metal2", buffer["cap_n"].box.left / 1000, ring[0], east, ring[1])
    for name in ("buffer", "load_r_p", "load_r_n", "gate_bias_p", "gate_bias_n"):
        cell = buffer[name].box
        board.cut("Metal1", box(cell.left / 1000 + 0.3, ring[0], cell.right / 1000 - 0.3, ring[1]))

    # vddb: from the bar's end up over the buffer tail on TopMetal1 to the left edge
    bar = buffer["vddb"]
    high = buffer["tail"].box.top / 1000 + 3.0
    board.stack(box(VDDB_X, bar.bottom / 1000, VDDB_X + 3.0, bar.top / 1000), "TopMetal1", "TopMetal2")
    board.wire("TopMetal1", VDDB_X, bar.bottom / 1000, VDDB_X + 3.0, high + 3.0)
    edge = core["left"]["edge"]
    board.wire("TopMetal1", edge, high, VDDB_X + 3.0, high + 3.0)
    board.label("vddb", "TopMetal1", box(edge, high, edge + 2.0, high + 3.0), pin=True)

    # RF ports on their own TopMetal1 routes: tank-1 feeds and the load feeds
    for net, coil, port in (("t1p", "tank1", "la"), ("t1n", "tank1", "lb"), ("out3p", "load", "la"),
                            ("out3n", "load", "lb")):
        feed = coils[coil].pin(port)
        if coil == "tank1":
            pin = db.Box(feed.left, feed.bottom - nm(4.0), feed.right, feed.bottom)
        else:
            pin = db.Box(feed.left, feed.top, feed.right, feed.top + nm(2.0))
        board.label(net, "TopMetal1", pin, pin=True)
