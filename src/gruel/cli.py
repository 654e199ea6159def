"""The command line: gruel mirror, pair, capbank, resbank, tile and check.

Bad input gets one line on stderr naming the argument and what was expected, exit status 2, and no
output folder is made or changed.
"""

from __future__ import annotations

import argparse
import os
import re
import shlex
import shutil
import sys
import tempfile
from decimal import Decimal
from pathlib import Path

from . import arrays, report
from .devices import GeometryError, write_gds
from .pattern import PatternError, check_equal_counts, check_ratio, parse, parse_ratio
from .sky130 import GRID, MODELS, Model

GUARDS = {"ptap": ("tap", "nmos"), "nwell": ("tap", "pmos")}


class InputError(ValueError):
    """Bad input: the message names the argument and what was expected."""


class _Parser(argparse.ArgumentParser):
    def error(self, message: str):  # one line, exit 2
        sys.stderr.write(f"gruel: error: {message}\n")
        sys.exit(2)


def parse_unit(text: str) -> tuple[Model, int, int]:
    """'nfet_01v8_lvt:w=2,l=1' -> (model, w in nm, l in nm), checked against the model's bins and the grid."""
    dev, sep, rest = text.partition(":")
    if dev not in MODELS:
        raise InputError(f"--unit: unknown device {dev!r}; expected one of {', '.join(MODELS)}")
    model = MODELS[dev]
    if not sep or not rest:
        raise InputError(f"--unit: {text!r} has no sizes; expected {dev}:w=W,l=L in um")
    vals: dict[str, Decimal] = {}
    for part in rest.split(","):
        k, eq, v = part.partition("=")
        if not eq or k not in ("w", "l") or k in vals:
            raise InputError(f"--unit: {part!r} in {text!r}; expected w=W and l=L once each, in um")
        if not re.fullmatch(r"[0-9]+(\.[0-9]+)?|\.[0-9]+", v, flags=re.ASCII):
            raise InputError(f"--unit: {k}={v!r} is not a plain decimal number; expected um, such as {k}=1 or {k}=0.5")
        vals[k] = Decimal(v)
        if vals[k] <= 0:
            raise InputError(f"--unit: {k}={v}; expected a size above 0 um")
    if set(vals) != {"w", "l"}:
        raise InputError(f"--unit: {text!r}; expected both w and l")
    nm = {}
    for k, v in vals.items():
        n = v * 1000
        if n != n.to_integral_value() or int(n) % GRID:
            raise InputError(f"--unit: {k}={v} um is off the {GRID} nm grid; expected a multiple of 0.005 um")
        nm[k] = int(n)
    w, l = vals["w"], vals["l"]
    if model.widths and w not in [Decimal(str(v)) for v in model.widths]:
        listed = ", ".join(str(v) for v in model.widths)
        raise InputError(f"--unit: {dev} w={w} um is not one of the kit's widths; expected one of {listed} um")
    # the resistor's model has no bins: its range is the generator's and DRC's
    outside = "is out of range" if model.kind == "res" else "has no model"
    if not (Decimal(str(model.w_min)) <= w <= Decimal(str(model.w_max))):
        raise InputError(f"--unit: {dev} w={w} um {outside}; expected {model.w_min} to {model.w_max} um")
    if not (Decimal(str(model.l_min)) <= l <= Decimal(str(model.l_max))):
        raise InputError(f"--unit: {dev} l={l} um {outside}; expected {model.l_min} to {model.l_max} um")
    return model, nm["w"], nm["l"]


def out_dir(path: str | None, command: str) -> tuple[Path, str]:
    p = Path(path) if path else Path("build") / command
    name = p.name
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise InputError(f"-o: folder name {name!r} is used as the cell name; expected a letter, then letters, digits or _")
    return p, name


def check_replaceable(folder: Path, names: list[str]) -> None:
    """An existing output folder is replaced only if it holds nothing but gruel's own files of this cell."""
    if folder.is_symlink() or (folder.exists() and not folder.is_dir()):
        raise InputError(f"-o: {folder} exists and is not a folder; expected a new folder or one gruel wrote")
    if folder.is_dir():
        foreign = sorted(p.name for p in folder.iterdir() if p.name not in names)
        if foreign:
            raise InputError(f"-o: {folder} holds files gruel did not write ({', '.join(foreign[:3])}); "
                             f"expected a new folder or one that holds only {', '.join(names)}")


def write_atomic(folder: Path, files: dict[str, bytes | str], writers: dict | None = None) -> None:
    """Write all files into a fresh temporary folder beside `folder`, then put it in place in one step.

    An earlier folder of the same cell is moved aside first and put back if the last step fails.
    """
    check_replaceable(folder, list(files) + list(writers or {}))
    folder.parent.mkdir(parents=True, exist_ok=True)
    tmp = Path(tempfile.mkdtemp(prefix=f".{folder.name}.", dir=folder.parent))
    mask = os.umask(0)
    os.umask(mask)
    old = None
    try:
        os.chmod(tmp, 0o777 & ~mask)  # as mkdir would make it
        for fname, data in files.items():
            mode = "wb" if isinstance(data, bytes) else "w"
            with open(tmp / fname, mode) as f:
                f.write(data)
        for fname, fn in (writers or {}).items():
            fn(tmp / fname)
        if folder.exists():
            old = Path(tempfile.mkdtemp(prefix=f".{folder.name}.old.", dir=folder.parent))
            os.rename(folder, old / folder.name)
        os.rename(tmp, folder)
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        if old is not None and not folder.exists():
            os.rename(old / folder.name, folder)
            shutil.rmtree(old, ignore_errors=True)
        raise
    if old is not None:
        shutil.rmtree(old)


def _check_guard(guard: str, model: Model) -> None:
    if guard not in GUARDS:
        raise InputError(f"--guard: unknown guard {guard!r}; expected ptap or nwell")
    if GUARDS[guard][1] != model.kind:
        want = "ptap" if model.kind == "nmos" else "nwell"
        kind = "an nMOS" if model.kind == "nmos" else "a pMOS"
        raise InputError(f"--guard: {guard} does not suit {kind} array; expected {want}")


def _write(folder: Path, built: arrays.Built) -> int:
    """The four files of a build, in one step."""
    name = built.name
    write_atomic(folder, {f"{name}.spice": built.spice, f"{name}.placement.json": report.dump(built.report),
                          f"{name}.placement.txt": report.to_text(built.report)},
                 {f"{name}.gds": lambda p: write_gds(built.shapes, name, p)})
    return 0


def _command(sub: str, argv: list[str]) -> str:
    return f"gruel {sub} " + " ".join(shlex.quote(a) for a in argv)


def mirror(args: argparse.Namespace, argv: list[str]) -> int:
    model, w, l = parse_unit(args.unit)
    if model.kind not in ("nmos", "pmos"):
        raise InputError(f"--unit: {model.name} is not a transistor; expected nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8 or pfet_01v8")
    _check_guard(args.guard, model)
    folder, name = out_dir(args.o, "mirror")
    terms = parse_ratio(args.ratio)
    grid = parse(args.pattern, rows=args.rows, dummies=args.dummies, inner_d=True)
    check_ratio(grid, terms)
    return _write(folder, arrays.mirror(model, w, l, grid, args.ratio, args.guard, name, _command("mirror", argv)))


def pair(args: argparse.Namespace, argv: list[str]) -> int:
    model, w, l = parse_unit(args.unit)
    if model.kind not in ("nmos", "pmos"):
        raise InputError(f"--unit: {model.name} is not a transistor; expected pfet_01v8_lvt, nfet_01v8_lvt, pfet_01v8 or nfet_01v8")
    _check_guard(args.guard, model)
    folder, name = out_dir(args.o, "pair")
    grid = parse(args.pattern, rows=args.rows, dummies=args.dummies, inner_d=False)
    check_equal_counts(grid)
    return _write(folder, arrays.pair(model, w, l, grid, args.guard, name, _command("pair", argv)))


SHIELDS = ("met2",)


def capbank(args: argparse.Namespace, argv: list[str]) -> int:
    model, w, l = parse_unit(args.unit)
    if model.kind != "mim":
        raise InputError(f"--unit: {model.name} is not a capacitor; expected cap_mim_m3_1")
    if args.count < 1:
        raise InputError(f"--count: {args.count}; expected a whole number of 1 or more")
    if args.shield is not None and args.shield not in SHIELDS:
        raise InputError(f"--shield: unknown shield layer {args.shield!r}; expected {' or '.join(SHIELDS)}")
    folder, name = out_dir(args.o, "capbank")
    return _write(folder, arrays.capbank(model, w, l, args.count, args.shield, name, _command("capbank", argv)))


def resbank(args: argparse.Namespace, argv: list[str]) -> int:
    model, w, l = parse_unit(args.unit)
    if model.kind != "res":
        raise InputError(f"--unit: {model.name} is not a resistor; expected res_xhigh_po")
    if args.guard != "ptap":
        raise InputError(f"--guard: {args.guard!r} does not suit a resistor array; expected ptap (its sub terminal)")
    folder, name = out_dir(args.o, "resbank")
    grid = parse(args.pattern, dummies=args.dummies, inner_d=False)
    if grid.nrows != 1:
        raise PatternError(f"--pattern: {grid.nrows} rows in {args.pattern!r}; expected one row of units")
    return _write(folder, arrays.resbank(model, w, l, grid, args.guard, name, _command("resbank", argv)))


def _array_options(sp: argparse.ArgumentParser, unit_example: str, pattern_help: str, command: str) -> None:
    """The options that gruel mirror and gruel pair share."""
    sp.add_argument("--unit", required=True, help=f"device and size in um, e.g. {unit_example}")
    sp.add_argument("--pattern", required=True, help=pattern_help)
    sp.add_argument("--rows", type=_whole, default=1, help="repeat a one-row pattern this many times (default 1)")
    sp.add_argument("--dummies", type=_whole, default=0, help="dummy columns added at each end of every row (default 0)")
    sp.add_argument("--guard", required=True, help="guard ring: ptap (around an nMOS array) or nwell (around a pMOS array)")
    sp.add_argument("-o", help=f"output folder; its name is the cell name (default build/{command})")


def build_parser() -> argparse.ArgumentParser:
    ap = _Parser(prog="gruel", description="gruel: matched unit arrays for SKY130 (1.2 V), with guard rings and shields.")
    sub = ap.add_subparsers(dest="command", required=True, parser_class=_Parser)
    m = sub.add_parser("mirror", help="a current-mirror array", description="Draw a current-mirror array, write its SPICE and its placement report.")
    _array_options(m, "nfet_01v8_lvt:w=2,l=1 (sources on VSS) or pfet_01v8_lvt:w=10,l=20 (sources on VDD)",
                   "units by row, rows separated by '/'; D at a row's end is a dummy, D inside is the input", "mirror")
    m.add_argument("--ratio", required=True, help="input:output, e.g. 1:8 (one term per output group, A to Z)")
    m.set_defaults(func=mirror)
    p = sub.add_parser("pair", help="a differential-pair array", description="Draw a matched pair array, write its SPICE and its placement report.")
    _array_options(p, "pfet_01v8_lvt:w=4,l=0.5", "units of groups A and B by row, rows separated by '/'; D at a row's end is a dummy", "pair")
    p.set_defaults(func=pair)
    c = sub.add_parser("capbank", help="a bank of MIM capacitor units", description="Draw a bank of MIM units on one bottom plate, with a shield under it.")
    c.add_argument("--unit", required=True, help="capacitor and size in um, e.g. cap_mim_m3_1:w=5,l=5")
    c.add_argument("--count", type=_whole, required=True, help="number of units, each its own top plate T0, T1, ...")
    c.add_argument("--shield", help="shield layer under the bank: met2")
    c.add_argument("-o", help="output folder; its name is the cell name (default build/capbank)")
    c.set_defaults(func=capbank)
    r = sub.add_parser("resbank", help="a row of poly resistor strings",
                       description="Draw a row of xhigh_po units, each group a series string, in a ptap ring; "
                                   "write its SPICE and its placement report.")
    r.add_argument("--unit", required=True, help="resistor and size in um, e.g. res_xhigh_po:w=0.35,l=20 "
                                                  "(w is one of 0.35, 0.69, 1.41, 2.85, 5.73)")
    r.add_argument("--pattern", required=True, help="one row of units of groups A to Z; D at a row's end is a dummy. "
                                                     "Each group is a string in column order, from port A0 to A1 for group A")
    r.add_argument("--dummies", type=_whole, default=0, help="dummy units added at each end of the row (default 0)")
    r.add_argument("--guard", required=True, help="guard ring: ptap (VSS, also the resistors' sub terminal)")
    r.add_argument("-o", help="output folder; its name is the cell name (default build/resbank)")
    r.set_defaults(func=resbank)
    t = sub.add_parser("tile", help="a cell of the modulator from its recipe",
                       description="Build a cell of the modulator from its recipe (src/gruel/blocks/CELL.py): "
                                   "its arrays placed and routed, with SPICE, GDS and a placement report.")
    t.add_argument("cell", metavar="CELL", help="the cell to build: ldx_integ, ldx_count, ldx_comp, ldx_dac, ldx_bias or ldx_mod")
    t.add_argument("-o", help="output folder; its name is the cell name (default build/CELL)")
    t.set_defaults(func=tile_block)
    k = sub.add_parser("check", help="gruel's own layout checks of a built folder",
                       description="Check DIR/NAME.gds against DIR/NAME.placement.json and DIR/NAME.spice: "
                                   "pattern, guard, shield, ports. Exit 0 PASS, 1 FAIL, 2 bad or disagreeing input.")
    k.add_argument("dir", metavar="DIR", help="a folder built by gruel; its name is the cell name")
    k.set_defaults(func=check)
    return ap


def tile_block(args: argparse.Namespace, argv: list[str]) -> int:
    from . import blocks
    from .route import RouteError

    if args.cell not in blocks.RECIPES:
        raise InputError(f"CELL: no recipe for {args.cell!r}; expected one of {', '.join(blocks.RECIPES)}")
    folder = Path(args.o) if args.o else Path("build") / args.cell
    if folder.name != args.cell:
        raise InputError(f"-o: folder name {folder.name!r}; the folder's name is the cell's, expected {args.cell}")
    from .kit import KitError

    try:
        block = blocks.recipe(args.cell).build(_command("tile", argv))
    except (RouteError, KitError) as e:
        raise InputError(str(e)) from None
    rep = block.report()
    name = block.name
    write_atomic(folder, {f"{name}.spice": block.spice, f"{name}.placement.json": report.dump(rep),
                          f"{name}.placement.txt": blocks.to_text(rep)},
                 {f"{name}.gds": lambda p: write_gds(block.shapes, name, p, block.instances)})
    return 0


def check(args: argparse.Namespace, argv: list[str]) -> int:
    from .check import run

    return run(args.dir)


def _whole(text: str) -> int:
    if not re.fullmatch(r"[0-9]+", text):
        raise argparse.ArgumentTypeError(f"{text!r}: expected a whole number")
    return int(text)


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    for a in argv:
        if any(ord(ch) < 32 or ord(ch) == 127 for ch in a):
            shown = a.encode("unicode_escape").decode("ascii")
            sys.stderr.write(f"gruel: error: argument {shown!r} holds a control character; expected printable text\n")
            return 2
    ap = build_parser()
    args = ap.parse_args(argv)
    try:
        return args.func(args, argv[1:])
    except (InputError, PatternError, GeometryError, arrays.PortError) as e:
        sys.stderr.write(f"gruel {args.command}: error: {e}\n")
        return 2
