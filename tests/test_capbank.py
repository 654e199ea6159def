"""gruel capbank: the good build and bad input."""

import re

import klayout.db as kdb
import pytest

from conftest import GOOD_CAPBANK, apply_changes, gds_layers, labels, off_grid_points, read_bad_cases, assert_refused

FILES = ["capbank.gds", "capbank.placement.json", "capbank.placement.txt", "capbank.spice"]
TOPS = ["T0", "T1", "T2", "T3"]
SHIELD_MARGIN_NM = 1000  # the met2 shield beyond every capm
# GDS layer/datatype
MET2, MET3, VIA3, MET4, CAPM = (69, 20), (70, 20), (70, 44), (71, 20), (89, 44)
LABEL_ON = {"T0": ((71, 5), MET4), "T1": ((71, 5), MET4), "T2": ((71, 5), MET4), "T3": ((71, 5), MET4),
            "B": ((70, 5), MET3), "SH": ((69, 5), MET2)}  # port -> (label layer, drawing layer)


def test_folder_holds_the_four_files(capbank):
    folder, _ = capbank
    assert sorted(p.name for p in folder.iterdir()) == FILES
    assert [p.name for p in folder.parent.iterdir()] == ["capbank"]  # no temporary folder beside it


def test_spice(capbank):
    folder, _ = capbank
    lines = (folder / "capbank.spice").read_text().splitlines()
    assert ".subckt capbank T0 T1 T2 T3 B SH" in lines
    assert lines[-1] == ".ends capbank"
    header = lines[:lines.index(".subckt capbank T0 T1 T2 T3 B SH")]
    assert header and all(ln.startswith("*") for ln in header)
    devs = [ln for ln in lines if ln[:1].upper() == "X"]
    # the top plate first on each MIM, then the common bottom plate B; SH joins no device
    assert devs == [f"XC{k} T{k} B sky130_fd_pr__cap_mim_m3_1 w=5 l=5" for k in range(4)]


def test_shield_recorded(capbank):
    folder, rep = capbank
    assert rep["common_centroid"] is False
    assert rep["guards"] == []
    assert len(rep["shields"]) == 1
    s = rep["shields"][0]
    assert (s["layer"], s["net"]) == ("met2", "SH")
    assert s["covers"] == TOPS
    assert s["margin_um"] >= 1.0
    assert rep["ports"] == TOPS + ["B", "SH"]
    assert sorted(rep["groups"]) == TOPS
    assert all(rep["groups"][t]["count"] == 1 for t in TOPS)
    assert rep["dummies"] == 0
    assert rep["unit"] == {"device": "cap_mim_m3_1", "w_um": 5.0, "l_um": 5.0}
    text = (folder / "capbank.placement.txt").read_text()
    assert re.search(r"^shield: \w+ on met2, net SH, covers T0, T1, T2, T3 ", text, flags=re.M), text
    assert "guard: none asked for" in text


def test_report_places_match_the_drawn_capm(capbank):
    """Each unit's place in the report is the centre of its own capm box, w x l = 5 x 5 um."""
    folder, rep = capbank
    _, _, region = gds_layers(folder, "capbank")
    capm = list(region(*CAPM).each())
    assert len(capm) == 4 and all(p.is_box() for p in capm)
    boxes = [p.bbox() for p in capm]
    assert all((b.width(), b.height()) == (5000, 5000) for b in boxes)
    drawn = sorted(((b.left + b.right) / 2000, (b.bottom + b.top) / 2000) for b in boxes)
    reported = sorted((u["x_um"], u["y_um"]) for u in rep["units"])
    assert [v for p in drawn for v in p] == pytest.approx([v for p in reported for v in p], abs=1e-4)


@pytest.fixture(scope="module")
def layout(capbank):
    folder, _ = capbank
    return gds_layers(folder, "capbank")


def test_gds_top_cell_and_5nm_grid(layout):
    ly, _, _ = layout
    assert ly.dbu == pytest.approx(0.001)
    assert [c.name for c in ly.top_cells()] == ["capbank"]
    bad, n = off_grid_points(ly)
    assert bad == []
    assert n > 100


def test_shield_one_piece_under_every_capm(layout):
    _, _, region = layout
    met2 = region(*MET2).merged()
    assert met2.count() == 1
    assert next(met2.each()).holes() == 0
    capm = region(*CAPM)
    assert capm.count() == 4
    for p in capm.each():  # each capm with 1 um to spare on every side
        assert (kdb.Region(p).sized(SHIELD_MARGIN_NM) - met2).is_empty(), p


def test_plates(layout):
    _, _, region = layout
    capm, met3, met4, via3 = region(*CAPM), region(*MET3), region(*MET4), region(*VIA3)
    assert met3.merged().count() == 1  # one bottom plate B
    assert (capm - met3).is_empty()
    assert met4.merged().count() == 4  # one top plate each
    for p in capm.each():
        assert via3.interacting(kdb.Region(p)).count() > 0
        assert met4.interacting(kdb.Region(p)).count() == 1


def test_port_labels_on_their_metal(layout):
    ly, top, region = layout
    found = {}
    for ln, dt, text, x, y in labels(ly, top):
        found.setdefault(text, []).append((ln, dt, x, y))
    assert sorted(found) == sorted(LABEL_ON)
    for port, (label_layer, drawing) in LABEL_ON.items():
        for ln, dt, x, y in found[port]:
            assert (ln, dt) == label_layer, (port, ln, dt)
            assert not (region(*drawing) & kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).is_empty(), port
    # each top-plate label on its own unit's met4
    capm = list(region(*CAPM).each())
    for k in range(4):
        (_, _, x, y), = found[f"T{k}"]
        under = [p for p in capm if p.bbox().contains(kdb.Point(x, y))]
        assert len(under) == 1


def test_no_shield_asked_for(gruel, tmp_path, monkeypatch):
    """--shield left out: no SH port, no met2, and the report says none was asked for."""
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD_CAPBANK, ["--shield", "<none>"]))
    assert code == 0, err
    folder = tmp_path / "build" / "capbank"
    assert ".subckt capbank T0 T1 T2 T3 B" in (folder / "capbank.spice").read_text().splitlines()
    assert "shield: none asked for" in (folder / "capbank.placement.txt").read_text()
    _, _, region = gds_layers(folder, "capbank")
    assert region(*MET2).is_empty()


@pytest.mark.parametrize("unit", ["cap_mim_m3_1:w=2,l=2", "cap_mim_m3_1:w=30,l=30", "cap_mim_m3_1:w=2,l=30"])
def test_unit_at_the_kit_edges_builds(unit, gruel, tmp_path, monkeypatch):
    """w and l from 2 to 30 um (sky130.py MODELS): both ends are built."""
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD_CAPBANK, ["--unit", unit]))
    assert code == 0, err
    w, l = (v.split("=")[1] for v in unit.split(":")[1].split(","))
    devs = [ln for ln in (tmp_path / "build" / "capbank" / "capbank.spice").read_text().splitlines() if ln.startswith("X")]
    assert len(devs) == 4 and all(ln.endswith(f" w={w} l={l}") for ln in devs)


# ---------------------------------------------------------------------------------------------
# bad input

@pytest.mark.parametrize("arg, changes", read_bad_cases("capbank_bad_input.txt"))
def test_bad_input(arg, changes, gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, out, err = gruel(apply_changes(GOOD_CAPBANK, changes))
    assert_refused(code, out, err, arg, tmp_path)


def test_cases_file_read():
    assert len(read_bad_cases("capbank_bad_input.txt")) >= 15


@pytest.mark.parametrize("changes, words", [
    (["--shield", "met9"], ["met9", "met2"]),
    (["--unit", "cap_mim_m3_1:w=1.5,l=5"], ["w=1.5", "2.0 to 30.0 um"]),
    (["--unit", "cap_mim_m3_1:w=5,l=31"], ["l=31", "2.0 to 30.0 um"]),
    (["--unit", "nfet_01v8_lvt:w=2,l=1"], ["not a capacitor"]),
    (["--unit", "nokit_cap:w=5,l=5"], ["unknown device", "nokit_cap"]),
])
def test_refusal_says_why(changes, words, gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD_CAPBANK, changes))
    assert code == 2
    for word in words:
        assert word in err


def test_default_folder(gruel, tmp_path, monkeypatch):
    """-o left out: build/capbank in the working folder."""
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD_CAPBANK, ["-o", "<none>"]))
    assert code == 0, err
    assert sorted(p.name for p in (tmp_path / "build" / "capbank").iterdir()) == FILES
