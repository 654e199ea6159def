"""Shared helpers: the good mir8 command and an in-process run of the gruel command line."""

from __future__ import annotations

import json
from pathlib import Path

import pytest

from gruel.cli import main

CASES = Path(__file__).parent / "cases"

# the mir8 command, -o relative to the working folder
GOOD = ["mirror", "--unit", "nfet_01v8_lvt:w=2,l=1", "--ratio", "1:8", "--pattern", "DAAAADAAAAD",
        "--rows", "2", "--guard", "ptap", "-o", "build/mir8"]


def run_gruel(argv: list[str], capsys) -> tuple[int, str, str]:
    """gruel.cli.main(argv) in this process: (exit status, stdout, stderr)."""
    capsys.readouterr()
    try:
        code = main(list(argv))
    except SystemExit as e:  # argparse's own errors
        code = e.code
    out, err = capsys.readouterr()
    return code, out, err


@pytest.fixture
def gruel(capsys):
    return lambda argv: run_gruel(argv, capsys)


@pytest.fixture(scope="module")
def mir8(tmp_path_factory):
    """The good build, once a module, in its own temporary folder: (folder, placement report)."""
    import subprocess
    import sys

    base = tmp_path_factory.mktemp("mir8")
    argv = GOOD[:-1] + [str(base / "build" / "mir8")]
    res = subprocess.run([sys.executable, "-m", "gruel", *argv], capture_output=True, text=True, timeout=60)
    assert res.returncode == 0, res.stderr
    folder = base / "build" / "mir8"
    return folder, json.loads((folder / "mir8.placement.json").read_text())


# the other example builds, -o relative to the working folder
GOOD_PAIR = ["pair", "--unit", "pfet_01v8_lvt:w=4,l=0.5", "--pattern", "ABBA/BAAB", "--dummies", "1",
             "--guard", "nwell", "-o", "build/pair"]
GOOD_CAPBANK = ["capbank", "--unit", "cap_mim_m3_1:w=5,l=5", "--count", "4", "--shield", "met2",
                "-o", "build/capbank"]
GOOD_PMIR = ["mirror", "--unit", "pfet_01v8_lvt:w=10,l=20", "--ratio", "1:1", "--pattern", "DADDAD",
             "--guard", "nwell", "-o", "build/pmir"]
GOOD_RESBANK = ["resbank", "--unit", "res_xhigh_po:w=0.35,l=20", "--pattern", "DAABBAAD", "--guard", "ptap",
                "-o", "build/resbank"]


def build_good(tmp_path_factory, argv: list[str]):
    """One good build by python -m gruel in its own temporary folder: (folder, placement report)."""
    import subprocess
    import sys

    name = Path(argv[-1]).name
    base = tmp_path_factory.mktemp(name)
    folder = base / "build" / name
    res = subprocess.run([sys.executable, "-m", "gruel", *argv[:-1], str(folder)], capture_output=True, text=True,
                         timeout=60)
    assert res.returncode == 0, res.stderr
    return folder, json.loads((folder / f"{name}.placement.json").read_text())


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """The good pair build (GOOD_PAIR), once a module: (folder, placement report)."""
    return build_good(tmp_path_factory, GOOD_PAIR)


@pytest.fixture(scope="module")
def capbank(tmp_path_factory):
    """The good capbank build (GOOD_CAPBANK), once a module: (folder, placement report)."""
    return build_good(tmp_path_factory, GOOD_CAPBANK)


@pytest.fixture(scope="module")
def pmir(tmp_path_factory):
    """The good pMOS mirror build (GOOD_PMIR), once a module: (folder, placement report)."""
    return build_good(tmp_path_factory, GOOD_PMIR)


@pytest.fixture(scope="module")
def resbank(tmp_path_factory):
    """The good resistor row build (GOOD_RESBANK), once a module: (folder, placement report)."""
    return build_good(tmp_path_factory, GOOD_RESBANK)


def read_bad_cases(fname: str) -> list:
    """A bad-input case file as mirror_bad_input.txt: 'CHANGES | ARGUMENT' a line after the first line."""
    import shlex

    rows = []
    for line in (CASES / fname).read_text().splitlines()[1:]:
        if line.strip() and not line.startswith("#"):
            changes, arg = (s.strip() for s in line.rsplit("|", 1))
            rows.append(pytest.param(arg, shlex.split(changes), id=changes))
    return rows


def assert_refused(code: int, out: str, err: str, arg: str, folder: Path) -> None:
    """Bad input: exit 2, nothing on stdout, one line on stderr naming `arg`, and `folder` left empty."""
    import re

    assert code == 2
    assert out == ""
    lines = err.splitlines()
    assert len(lines) == 1, err
    assert err.endswith("\n")
    assert re.search(rf"(^|[\s'\"]){re.escape(arg)}([:\s'\"]|$)", lines[0]), lines[0]
    assert list(folder.iterdir()) == []  # no build/, no output folder, no temporary folder


def apply_changes(good: list[str], changes: list[str]) -> list[str]:
    """The good command with each flag's value replaced (or the flag dropped for <none>, added if absent)."""
    argv = list(good)
    for flag, value in zip(changes[::2], changes[1::2]):
        i = argv.index(flag) if flag in argv else None
        if value == "<none>":
            if i is not None:
                del argv[i:i + 2]
        elif i is None:
            argv += [flag, value]
        else:
            argv[i + 1] = value
    return argv


def gds_layers(folder: Path, name: str):
    """(layout, top cell, region of a GDS layer/datatype) of a built folder's NAME.gds."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(folder / f"{name}.gds"))
    top = ly.top_cell()

    def region(layer: int, datatype: int):
        li = ly.find_layer(layer, datatype)
        return kdb.Region() if li is None else kdb.Region(top.begin_shapes_rec(li))

    return ly, top, region


def labels(ly, top) -> list[tuple[int, int, str, int, int]]:
    """Every text in the top cell: (layer, datatype, string, x, y), in nm."""
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in top.shapes(li).each():
            if s.is_text():
                p = s.text.trans.disp
                out.append((info.layer, info.datatype, s.text.string, p.x, p.y))
    return out


def off_grid_points(ly, grid_nm: int = 5) -> list:
    """Every vertex or text origin off the grid, as (layer, x, y); and the count of points looked at."""
    bad, n = [], 0
    for li in ly.layer_indexes():
        for cell in ly.each_cell():
            for s in cell.shapes(li).each():
                pts = [s.text.trans.disp] if s.is_text() else list(s.polygon.each_point_hull())
                n += len(pts)
                bad += [(str(ly.get_info(li)), p.x, p.y) for p in pts if p.x % grid_nm or p.y % grid_nm]
    return bad, n


def gruel_process(argv: list[str], cwd: Path, **env: str):
    """python -m gruel in its own process, with only the project's src on PYTHONPATH."""
    import subprocess
    import sys

    root = Path(__file__).resolve().parents[1]
    env = {"PYTHONPATH": str(root / "src"), "PATH": "/usr/bin:/bin", "PDK_ROOT": "/opt/pdk", **env}
    return subprocess.run([sys.executable, "-m", "gruel", *argv], cwd=cwd, capture_output=True, text=True,
                          timeout=120, env=env)


def tile_folder(base: Path, cell: str) -> Path:
    """gruel tile CELL in base, in its own process; the built folder."""
    result = gruel_process(["tile", cell], base)
    assert result.returncode == 0, result.stderr
    return base / "build" / cell


def instance_lines(text: str) -> list[tuple[str, ...]]:
    """A netlist's instance lines without their names, sorted."""
    return sorted(tuple(line.split()[1:]) for line in text.splitlines() if line[:1].upper() == "X")


def same_tile_twice(block: Path, tmp_path: Path) -> None:
    """A second gruel tile of the block's cell writes the same bytes into every file."""
    cell = block.name
    again = tile_folder(tmp_path, cell)
    for path in sorted(block.iterdir()):
        assert (again / path.name).read_bytes() == path.read_bytes(), path.name


def assert_gruel_check_passes(block: Path, ports: int) -> None:
    """gruel check passes on a built block, its last line the ports of the block's cell."""
    result = gruel_process(["check", str(block)], Path(__file__).resolve().parents[1])
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1].startswith(f"PASS ports: {ports} ports of .subckt {block.name}")


def assert_block_is_cell(block: Path, ports: str) -> None:
    """A built block's four files, and its netlist's instances equal to those of the hand-written cell."""
    cell = block.name
    assert sorted(p.name for p in block.iterdir()) == [f"{cell}{s}" for s in
                                                       (".gds", ".placement.json", ".placement.txt", ".spice")]
    drawn = (block / f"{cell}.spice").read_text()
    hand = (Path(__file__).resolve().parents[1] / "cells" / f"{cell}.spice").read_text()
    assert f".subckt {cell} {ports}" in drawn
    assert instance_lines(drawn) == instance_lines(hand)
