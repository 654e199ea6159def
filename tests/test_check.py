"""Tests of gruel check on built arrays and blocks."""

from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import tile_folder
from gruel.cli import main

FAULTS = Path(__file__).parent / "cases" / "faults"

BUILDS = {
    "mir8": ["mirror", "--unit", "nfet_01v8_lvt:w=2,l=1", "--ratio", "1:8", "--pattern", "DAAAADAAAAD",
             "--rows", "2", "--guard", "ptap"],
    "pair": ["pair", "--unit", "pfet_01v8_lvt:w=4,l=0.5", "--pattern", "ABBA/BAAB", "--dummies", "1", "--guard", "nwell"],
    "capbank": ["capbank", "--unit", "cap_mim_m3_1:w=5,l=5", "--count", "4", "--shield", "met2"],
}

# planted fault -> (design, the FAIL line's text that gruel check must print)
FAULT_LINES = {
    "guard_removed": ("mir8", "FAIL guard: ptap ring VSS is absent: no tap on its recorded place (-1.35, -1.29; 21.32, 7.19) um"),
    "guard_cut": ("mir8", "FAIL guard: ptap ring VSS is cut: no tap at (20.91, 2.7; 21.32, 3.2) um"),
    "shield_removed": ("capbank", "FAIL shield: met2 plane SH is absent: no met2 under T0, T1, T2, T3"),
    "shield_holed": ("capbank", "FAIL shield: met2 plane SH is holed: hole at (4.92, 4.92; 5.92, 5.92) um"),
}

TAP, MET1, MET2 = (65, 44), (68, 20), (69, 20)
MET1_LABEL, MET2_LABEL, MET3_LABEL = (68, 5), (69, 5), (70, 5)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The three example arrays, built once into a temporary folder: name -> folder."""
    base = tmp_path_factory.mktemp("built")
    out = {}
    for name, argv in BUILDS.items():
        assert main(argv + ["-o", str(base / name)]) == 0
        out[name] = base / name
    return out


@pytest.fixture
def copy(built, tmp_path):
    """A fresh copy of one built folder: copy(name) -> folder."""
    def make(name: str) -> Path:
        dst = tmp_path / name
        shutil.copytree(built[name], dst)
        return dst
    return make


def check(folder: Path, capsys) -> tuple[int, list[str], str]:
    capsys.readouterr()
    code = main(["check", str(folder)])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


def edit_report(folder: Path, fn) -> None:
    p = folder / f"{folder.name}.placement.json"
    rep = json.loads(p.read_text())
    fn(rep)
    p.write_text(json.dumps(rep))


def edit_layer(folder: Path, layer: tuple[int, int], fn) -> None:
    """Replace the shapes of one GDS layer (made if missing) by fn(their merged region)."""
    p = folder / f"{folder.name}.gds"
    ly = kdb.Layout()
    ly.read(str(p))
    shapes = ly.top_cell().shapes(ly.layer(*layer))
    region = kdb.Region(shapes).merged()
    shapes.clear()
    shapes.insert(fn(region))
    ly.write(str(p))


def edit_texts(folder: Path, layer: tuple[int, int], fn) -> None:
    """Replace the labels of one GDS layer by fn([(text, x, y), ...]), in nm."""
    p = folder / f"{folder.name}.gds"
    ly = kdb.Layout()
    ly.read(str(p))
    shapes = ly.top_cell().shapes(ly.layer(*layer))
    texts = [(s.text.string, s.text.x, s.text.y) for s in shapes.each() if s.is_text()]
    shapes.clear()
    for text, x, y in fn(texts):
        shapes.insert(kdb.Text(text, x, y))
    ly.write(str(p))


@pytest.mark.parametrize("name", list(BUILDS))
def test_clean_build_passes(built, name, capsys):
    code, lines, err = check(built[name], capsys)
    assert (code, err) == (0, "")
    assert [ln.split(":")[0] for ln in lines] == ["PASS pattern", "PASS guard", "PASS shield", "PASS ports"]
    nothing = {"mir8": "shield", "pair": "shield", "capbank": "guard"}[name]
    assert f"PASS {nothing}: nothing recorded, nothing checked" in lines


def test_block_without_arrays_passes(tmp_path, capsys):
    """ldx_count places kit cells only, so its report records no array."""
    folder = tile_folder(tmp_path, "ldx_count")
    code, lines, err = check(folder, capsys)
    assert (code, err) == (0, "")
    assert lines[:3] == [f"PASS {kind}: nothing recorded, nothing checked" for kind in ("pattern", "guard", "shield")]
    assert len(lines) == 4 and lines[3].startswith("PASS ports: 15 ports of .subckt ldx_count labelled on metal: ")


@pytest.mark.parametrize("fault", list(FAULT_LINES))
def test_planted_fault_fails(copy, fault, capsys):
    design, line = FAULT_LINES[fault]
    folder = copy(design)
    script = FAULTS / f"{fault}.py"
    assert "deliberate test bug" in script.read_text().splitlines()[0].lower()
    res = subprocess.run([sys.executable, str(script), str(folder / f"{design}.gds")], capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    code, lines, err = check(folder, capsys)
    assert code == 1
    assert any(ln.startswith(line) for ln in lines), lines


def _drop_key(rep):
    del rep["guards"]


@pytest.mark.parametrize("damage", ["no_gds", "no_report", "no_spice", "bad_json", "missing_key", "not_gds",
                                    "other_cell", "unit_without_device", "ring_on_other_net", "spice_ports_differ"])
def test_bad_or_disagreeing_input_exits_2(copy, damage, capsys):
    folder = copy("mir8")
    gds, rep, spice = (folder / f"mir8{s}" for s in (".gds", ".placement.json", ".spice"))
    if damage == "no_gds":
        gds.unlink()
    elif damage == "no_report":
        rep.unlink()
    elif damage == "no_spice":
        spice.unlink()
    elif damage == "bad_json":
        rep.write_text(rep.read_text()[:-20])
    elif damage == "missing_key":
        edit_report(folder, _drop_key)
    elif damage == "not_gds":
        gds.write_bytes(b"not a GDS file\n")
    elif damage == "other_cell":
        edit_report(folder, lambda r: r.update(cell="mir9"))
    elif damage == "unit_without_device":
        edit_report(folder, lambda r: r["units"][3].update(x_um=r["units"][3]["x_um"] + 100))
    elif damage == "ring_on_other_net":  # the GDS's ring carries VSS
        edit_report(folder, lambda r: r["guards"][0].update(net="VDD"))
    elif damage == "spice_ports_differ":
        spice.write_text(spice.read_text().replace(".subckt mir8 IN OUT VSS", ".subckt mir8 IN OUT"))
    code, lines, err = check(folder, capsys)
    assert code == 2
    assert len(err.splitlines()) == 1 and err.startswith("gruel check: error:"), err
    assert not any(ln.startswith("PASS guard") for ln in lines)
    if damage == "ring_on_other_net":
        assert "disagree" in err and "VSS" in err


@pytest.mark.parametrize("right_um, ok", [(11.835, False), (11.84, True)])
def test_shield_margin_limit(copy, right_um, ok, capsys):
    """The capm of T1 and T3 ends at x = 10.84 um: margin 0.995 um fails, 1.000 um passes."""
    folder = copy("capbank")
    edit_layer(folder, MET2, lambda r: r & kdb.Region(kdb.Box(-10**6, -10**6, round(right_um * 1000), 10**6)))
    code, lines, err = check(folder, capsys)
    shield = next(ln for ln in lines if ln.startswith(("PASS shield", "FAIL shield")))
    if ok:
        assert code == 0 and "by 1 um at least" in shield
    else:
        assert code == 1
        assert shield.startswith("FAIL shield: met2 plane SH T1 is covered by 0.995 um, under 1 um"), shield
        assert "T3 is covered by 0.995 um" in shield


@pytest.mark.parametrize("layer, text", [(TAP, "is cut: no tap at (20.91, 2.5; 21.32, 2.505) um"),
                                         (MET1, "has no closed met1 loop over it (1 piece: no met1 at (20.91, 2.5; 21.32, 2.505) um)")])
def test_ring_with_5nm_gap_fails(copy, layer, text, capsys):
    """A 5 nm gap across the ring's right side (x 20.91 to 21.32 um, y 2.5 um) opens the loop."""
    folder = copy("mir8")
    edit_layer(folder, layer, lambda r: r - kdb.Region(kdb.Box(20910, 2500, 21320, 2505)))
    code, lines, err = check(folder, capsys)
    assert code == 1
    guard = next(ln for ln in lines if ln.startswith("FAIL guard"))
    assert guard.startswith("FAIL guard: ptap ring VSS ") and text in guard, guard


@pytest.mark.parametrize("off_um, ok", [(0.0015, False), (0.0005, True)])
def test_group_centroid_tolerance(copy, off_um, ok, capsys):
    """A group's centroid recorded 1.5 nm off the drawn one fails; 0.5 nm passes."""
    folder = copy("mir8")
    edit_report(folder, lambda r: r["groups"]["A"]["centroid_um"].__setitem__(0, r["groups"]["A"]["centroid_um"][0] + off_um))
    code, lines, err = check(folder, capsys)
    assert code == (0 if ok else 1)
    if not ok:
        assert lines[0] == ("FAIL pattern: group A centroid is drawn at (9.985, 2.8125) um, recorded at "
                            "(9.9865, 2.8125) um: 1.5 nm apart, over 1 nm")


@pytest.mark.parametrize("off_um, ok", [(0.0015, False), (0.0005, True)])
def test_unit_centre_tolerance(copy, off_um, ok, capsys):
    """A unit recorded 1.5 nm off its gate's centre fails; 0.5 nm passes."""
    folder = copy("pair")
    edit_report(folder, lambda r: r["units"][1].update(y_um=r["units"][1]["y_um"] + off_um))
    code, lines, err = check(folder, capsys)
    assert code == (0 if ok else 1)
    if not ok:
        assert lines[0].startswith("FAIL pattern: unit row 0 col 1 (A) is recorded at (1.875, 2.0015) um; its gate "
                                   "is centred at (1.875, 2) um, 1.5 nm off, over 1 nm"), lines[0]


def test_port_without_label_fails(copy, capsys):
    folder = copy("capbank")
    edit_texts(folder, MET3_LABEL, lambda texts: [])  # the label B
    code, lines, err = check(folder, capsys)
    assert code == 1 and lines[-1] == "FAIL ports: port B has no label"


# contacts along every side of a ring: the licons and mcons of mir8's bottom side lie at a 340 and 360 nm
# pitch, y -1.17 to -1.0 um; the ring's centre line runs at y = -1.085 um
LICON, MCON, LI = (66, 44), (67, 44), (67, 20)
BOTTOM = (-1200, -950)


def _regap(region, cut_from: int, cut_to: int, new_left: int | None):
    """Cuts whose left edge lies in [cut_from, cut_to] on the bottom side removed, one 170 nm cut added."""
    region = region - kdb.Region(kdb.Box(cut_from, BOTTOM[0], cut_to + 170, BOTTOM[1]))
    if new_left is not None:
        region.insert(kdb.Box(new_left, -1170, new_left + 170, -1000))
    return region


@pytest.mark.parametrize("design", ["mir8", "pair"])
def test_uncontacted_side_fails(copy, design, capsys):
    """The planted fault of both configurations: a ring side with no licon still passed before the gap rule."""
    line = {"mir8": "FAIL guard: ptap ring VSS has no licon along 8.74 um of its centre line, "
                    "from (-0.81, 6.985) um to (-0.81, -1.085) um, over the 1 um limit",
            "pair": "FAIL guard: nwell ring NW has no licon along 15.56 um of its centre line, "
                    "from (-1.695, 13.325) um to (-1.695, -1.535) um, over the 1 um limit"}[design]
    folder = copy(design)
    script = FAULTS / "guard_uncontacted.py"
    assert "deliberate test bug" in script.read_text().splitlines()[0].lower()
    res = subprocess.run([sys.executable, str(script), str(folder / f"{design}.gds")], capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    code, lines, err = check(folder, capsys)
    assert code == 1
    assert line in lines, lines


@pytest.mark.parametrize("layer, cut, start, gap_nm, ok", [
    (LICON, (2250, 3270), 2080, 1000, True),
    (LICON, (2250, 3270), 2080, 1005, False),
    (MCON, (2520, 3240), 2330, 1000, True),
    (MCON, (2520, 3240), 2330, 1005, False),
])
def test_contact_gap_limit(copy, layer, cut, start, gap_nm, ok, capsys):
    """A gap of 1.000 um between cuts along the ring passes; 1.005 um fails."""
    folder = copy("mir8")
    edit_layer(folder, layer, lambda r: _regap(r, *cut, start + gap_nm))
    code, lines, err = check(folder, capsys)
    guard = next(ln for ln in lines if "guard" in ln.split(":")[0])
    name = "licon" if layer == LICON else "mcon"
    if ok:
        assert code == 0 and guard.startswith("PASS guard"), guard
        assert "largest gaps" in guard and "1 um" in guard
    else:
        assert code == 1
        assert guard == (f"FAIL guard: ptap ring VSS has no {name} along 1.005 um of its centre line, from "
                         f"({start / 1000:g}, -1.085) um to ({(start + 1005) / 1000:g}, -1.085) um, over the 1 um limit")


@pytest.mark.parametrize("first, second", [((2250, 2930), (5650, 6670)), ((2250, 3270), (5650, 6330))])
def test_contact_gap_names_the_longest(copy, first, second, capsys):
    """Gaps of 1.19 and 1.53 um on one side, in both orders along the ring: the line names the 1.53 um one."""
    folder = copy("mir8")
    edit_layer(folder, LICON, lambda r: _regap(_regap(r, *first, None), *second, None))
    code, lines, err = check(folder, capsys)
    guard = next(ln for ln in lines if ln.startswith("FAIL guard"))
    assert code == 1
    assert "has no licon along 1.53 um" in guard and "1.19" not in guard, guard


def test_side_without_li_fails(copy, capsys):
    """The left side's li removed: its licons and mcons no longer join, so both gaps open."""
    folder = copy("mir8")
    edit_layer(folder, LI, lambda r: r - kdb.Region(kdb.Box(-1350, -880, -940, 6780)))
    code, lines, err = check(folder, capsys)
    guard = next(ln for ln in lines if ln.startswith("FAIL guard"))
    assert code == 1
    assert "has no licon along 7.9 um of its centre line, from (-1.145, 6.9) um to (-1.145, -1) um" in guard, guard
    assert "has no mcon along" in guard, guard


def test_floating_shield_fails(copy, capsys):
    """The label SH moved off the shield onto a pad of its own: the port still has metal, the shield has no net."""
    folder = copy("capbank")
    script = FAULTS / "shield_floating.py"
    assert "deliberate test bug" in script.read_text().splitlines()[0].lower()
    res = subprocess.run([sys.executable, str(script), str(folder / "capbank.gds")], capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    code, lines, err = check(folder, capsys)
    assert code == 1
    assert "FAIL shield: met2 plane SH has no label on its met2" in lines, lines
    assert lines[-1].startswith("PASS ports")
