# The desta command

import argparse
import dataclasses
import sys
import time
import tomllib
import typing
from pathlib import Path

from desta import extract, kit
from desta.block import BLOCKS, DesignError, read_design
from desta.prim import KINDS, ParameterError, Primitive
from desta.prim.base import plain
from desta.units import parse_si

EXAMPLES = """examples:
  desta prim xpair --w 24u --l 0.13u --nf 12 --guard ring -o build/xpair
  desta prim dpair --w 16u --l 0.13u --nf 8 --polarity nmos -o build/buffer
  desta prim varactor --w 60u --l 0.3u --nf 12 -o build/varactor
  desta prim mim --w 20u --l 20u --count 4 -o build/mim
  desta prim rppd --r 5k --w 1u -o build/rppd
  desta prim from spec/prims.toml -o build/prims
  desta block ftvco --spec spec/ftvco.toml -o build/ftvco

Every cell that desta prim writes is complete alone, so signoff checks it
alone. A primitive with guard none has no substrate tie of its own: it is
complete only inside a block whose ring ties it and is checked inside that
block, not alone, so desta prim refuses it, as it refuses a lone guard ring,
which holds no device.
"""

# Kinds that are complete alone; a guard ring is drawn by the primitives it encloses
ALONE = {kind: cls for kind, cls in KINDS.items() if kind != "guard"}


class UsageError(Exception):
    pass


def convert(cls: type[Primitive], field: str, text: str):
    """Turn a command-line or design-file string into the field's type."""
    wanted = plain(typing.get_type_hints(cls)[field])
    if not isinstance(text, str):
        return text
    try:
        if wanted is float:
            return parse_si(text)
        if wanted is int:
            return int(text)
    except ValueError:
        raise ParameterError(cls.kind, field, f"{text!r} is not a {'number' if wanted is float else 'whole number'}")
    return text


def make(kind: str, values: dict) -> Primitive:
    if kind == "guard":
        raise UsageError("guard: a lone guard ring holds no device, so it cannot be checked alone; "
                         "a primitive with guard ring draws its own")
    if kind not in ALONE:
        raise UsageError(f"unknown primitive {kind!r}; choose one of {', '.join(ALONE)}")
    cls = KINDS[kind]
    names = {item.name for item in dataclasses.fields(cls)}
    unknown = sorted(set(values) - names)
    if unknown:
        raise UsageError(f"{kind}: unknown field(s) {', '.join(unknown)}")

    # Name a garbled value before a missing one
    converted = {name: convert(cls, name, value) for name, value in values.items()}
    required = [item.name for item in dataclasses.fields(cls)
                if item.default is dataclasses.MISSING and item.name not in values]
    if required:
        raise UsageError(f"{kind}: missing field(s) {', '.join('--' + name for name in required)}")
    if converted.get("guard") == "none":
        raise ParameterError(kind, "guard", "'none' draws no substrate tie, so the cell is complete only inside "
                                            "a block whose ring ties it and is checked there, not alone; "
                                            "desta prim writes cells that are checked alone, so use ring")
    return cls(**converted)


def write(prim: Primitive, folder: Path, stem: str | None) -> None:
    for path in prim.write_all(folder, stem):
        print(f"wrote {path}")
    print(f"cell {prim.name}: ports {' '.join(prim.ports)}")


def add_primitive(subparsers, kind: str, cls: type[Primitive]) -> None:
    article = "an" if cls.__name__[0] in "AEIOU" else "a"
    parser = subparsers.add_parser(kind, help=f"write the views of {article} {cls.__name__}",
                                   description=f"Write NAME.spice, NAME.gds, NAME.lef and NAME.json of "
                                               f"{article} {cls.__name__}.")
    for item in dataclasses.fields(cls):
        default = item.default
        text = item.metadata.get("help", "")
        if default is dataclasses.MISSING:
            text += " (required)"
        elif default is None:
            text += " (optional)"
        else:
            text += f" (default {default})"
        parser.add_argument(f"--{item.name}", dest=item.name, metavar="VALUE", help=text)
    parser.add_argument("-o", "--out", metavar="DIR", default=None,
                        help="output folder; the files take its name (default: build/CELL with the cell's name)")
    parser.set_defaults(kind=kind)


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(
        prog="desta",
        description="Typed layout primitives for IHP SG13G2: SPICE, GDS and LEF from one description.",
        epilog=EXAMPLES,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    commands = top.add_subparsers(dest="command", metavar="COMMAND")
    prim = commands.add_parser("prim", help="write the views of one primitive, or of every primitive in a design file",
                               epilog=EXAMPLES, formatter_class=argparse.RawDescriptionHelpFormatter)
    kinds = prim.add_subparsers(dest="kind", metavar="KIND")
    for kind, cls in ALONE.items():
        add_primitive(kinds, kind, cls)
    batch = kinds.add_parser("from", help="write every [[prim]] of a design file, each as CELL.* in one folder")
    batch.add_argument("design", type=Path, help="TOML file with [[prim]] tables (kind plus fields)")
    batch.add_argument("-o", "--out", metavar="DIR", default="build/prims", help="output folder (default build/prims)")
    batch.set_defaults(kind="from")

    block = commands.add_parser("block", help="write the views of a block from its design file",
                                description="Write NAME.spice, NAME.json, NAME.gds, NAME.lef, the xschem symbol "
                                            "NAME.sym and the extracted pex/NAME.spice of a block from a design "
                                            "file that holds the sizes of its primitives, one table for each part.")
    block.add_argument("block", choices=sorted(BLOCKS), help="block name")
    block.add_argument("--spec", type=Path, required=True, metavar="FILE",
                       help="design file, for example spec/ftvco.toml")
    block.add_argument("-o", "--out", metavar="DIR", default=None, help="output folder (default build/NAME)")
    block.add_argument("--no-pex", action="store_true", help="write SPICE, GDS, LEF, symbol and description "
                                                              "only, without the extracted netlist")
    return top


def full_help(top: argparse.ArgumentParser) -> str:
    """The top help plus the help of every subcommand, so that every option is listed."""
    text = [top.format_help()]
    pending = [(["desta"], top)]
    while pending:
        words, current = pending.pop(0)
        for action in current._actions:
            if isinstance(action, argparse._SubParsersAction):
                for name, sub in action.choices.items():
                    text.append(sub.format_help())
                    pending.append(([*words, name], sub))
    return "\n".join(text)


def run_batch(design: Path, out: Path) -> None:
    if not design.is_file():
        raise UsageError(f"design file not found: {design}")
    try:
        data = tomllib.loads(design.read_text())
    except tomllib.TOMLDecodeError as error:
        raise UsageError(f"{design}: {error}")
    entries = data.get("prim")
    if not isinstance(entries, list) or not entries:
        raise UsageError(f"{design}: no [[prim]] table")
    for number, entry in enumerate(entries, 1):
        values = dict(entry)
        kind = values.pop("kind", None)
        if kind is None:
            raise UsageError(f"{design}: [[prim]] number {number} has no kind")
        prim = make(kind, values)
        print(f"[{number}/{len(entries)}] {prim.name}")
        write(prim, out, None)


def run_block(name: str, design: Path, out: Path | None, pex: bool = True) -> None:
    cls = BLOCKS[name]
    vco = read_design(cls, design)
    folder = out or Path("build") / name
    print(f"read {design}: {len(vco.wired())} instances of {len(vco.primitives())} primitives")
    for path in (vco.write_spice(folder), vco.write_description(folder), vco.write_symbol(folder)):
        print(f"wrote {path}")
    unused, reason = vco.waiting
    if unused:
        print(f"block {name}: ports {' '.join(unused)} are not connected yet, because {reason}")

    # Layout, abstract and extraction, each timed
    start = time.perf_counter()
    gds = vco.write_gds(folder)
    print(f"wrote {gds} in {time.perf_counter() - start:.1f} s", flush=True)
    start = time.perf_counter()
    print(f"wrote {vco.write_lef(folder)} in {time.perf_counter() - start:.1f} s", flush=True)
    if not pex:
        print("extraction left out (--no-pex)")
        return
    start = time.perf_counter()
    print("extracting with Magic, wire resistance included (about a minute) ...", flush=True)
    extracted = folder / "pex" / f"{name}.spice"
    try:
        extract.extract(gds, name, folder / f"{name}.spice", extracted, folder / "pex" / "work", "vss",
                        resistance=True, joined=True)
    except (extract.ExtractError, kit.KitError) as error:
        raise UsageError(f"extraction of {name} failed: {error}")
    print(f"wrote {extracted} in {time.perf_counter() - start:.1f} s")


def main(argv: list[str] | None = None) -> int:
    top = parser()
    argv = sys.argv[1:] if argv is None else argv
    if argv in (["--help"], ["-h"], ["prim", "--help"], ["prim", "-h"]):
        print(full_help(top))
        return 0
    args = top.parse_args(argv)
    try:
        if args.command == "block":
            run_block(args.block, args.spec, Path(args.out) if args.out else None, not args.no_pex)
            return 0
        if args.command != "prim" or args.kind is None:
            top.print_help()
            return 2
        if args.kind == "from":
            run_batch(args.design, Path(args.out))
            return 0
        values = {key: value for key, value in vars(args).items()
                  if key not in ("command", "kind", "out") and value is not None}
        prim = make(args.kind, values)
        folder = Path(args.out) if args.out else Path("build") / prim.name
        write(prim, folder, folder.name if args.out else None)
        return 0
    except (ParameterError, UsageError, DesignError) as error:
        print(f"desta: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
