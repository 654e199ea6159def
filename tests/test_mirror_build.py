"""gruel mirror: the good build of mir8."""

import os
import stat

import klayout.db as kdb
import pytest

from conftest import GOOD

FILES = ["mir8.gds", "mir8.placement.json", "mir8.placement.txt", "mir8.spice"]
GRID = 5  # nm
METAL_LABELS = {(68, 5): (68, 20), (69, 5): (69, 20)}  # met1, met2: label layer -> drawing layer


def test_folder_holds_the_four_files(mir8):
    folder, _ = mir8
    assert sorted(p.name for p in folder.iterdir()) == FILES
    assert [p.name for p in folder.parent.iterdir()] == ["mir8"]  # no temporary folder beside it


def test_spice(mir8):
    folder, _ = mir8
    lines = (folder / "mir8.spice").read_text().splitlines()
    assert ".subckt mir8 IN OUT VSS" in lines
    assert lines[-1] == ".ends mir8"
    devs = [ln.split() for ln in lines if ln[:1].upper() == "X"]
    assert len(devs) == 2  # no dummy listed
    by_m = {d[-1]: d for d in devs}
    assert sorted(by_m) == ["m=16", "m=2"]
    for d in devs:
        assert d[5:8] == ["sky130_fd_pr__nfet_01v8_lvt", "w=2", "l=1"]
    assert by_m["m=2"][1:5] == ["IN", "IN", "VSS", "VSS"]  # d g s b: the diode-connected input
    assert by_m["m=16"][1:5] == ["OUT", "IN", "VSS", "VSS"]
    header = [ln for ln in lines[:lines.index(".subckt mir8 IN OUT VSS")]]
    assert all(ln.startswith("*") for ln in header)


def test_guard_ring_recorded(mir8):
    _, rep = mir8
    assert len(rep["guards"]) == 1
    ring = rep["guards"][0]
    assert (ring["kind"], ring["net"]) == ("ptap", "VSS")
    assert {"D", "A"} <= set(ring["encloses"])
    x0, y0, x1, y1 = ring["inner_um"]
    for u in rep["units"]:
        assert x0 < u["x_um"] < x1 and y0 < u["y_um"] < y1, u
    assert rep["shields"] == []
    assert rep["ports"] == ["IN", "OUT", "VSS"]


@pytest.fixture(scope="module")
def layout(mir8):
    folder, _ = mir8
    ly = kdb.Layout()
    ly.read(str(folder / "mir8.gds"))
    return ly


def test_gds_on_5nm_grid(layout):
    assert layout.dbu == pytest.approx(0.001)
    assert [c.name for c in layout.top_cells()] == ["mir8"]
    points = 0
    for li in layout.layer_indexes():
        for cell in layout.each_cell():
            for s in cell.shapes(li).each():
                if s.is_text():
                    pts = [s.text.trans.disp]
                else:
                    pts = list(s.polygon.each_point_hull())
                for p in pts:
                    assert p.x % GRID == 0 and p.y % GRID == 0, (layout.get_info(li), p)
                points += len(pts)
    assert points > 1000


def test_port_labels_on_metal(layout):
    top = layout.top_cell()
    assert top.name == "mir8"
    found = {}
    for (ln, dt), drawing in METAL_LABELS.items():
        li = layout.find_layer(ln, dt)
        if li is None:
            continue
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(*drawing)))
        for s in top.shapes(li).each():
            if s.is_text():
                p = s.text.trans.disp
                on_metal = not (metal & kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).is_empty()
                found.setdefault(s.text.string, []).append(on_metal)
    for port in ("IN", "OUT", "VSS"):
        assert any(found.get(port, [])), f"{port}: no label on met1 or met2 metal; found {found}"


def test_rebuild_refuses_folder_with_other_files(gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "mir8"
    folder.mkdir(parents=True)
    (folder / "notes.txt").write_text("not gruel's\n")
    code, _, err = gruel(GOOD)
    assert code == 2
    assert len(err.splitlines()) == 1 and "-o" in err
    assert [p.name for p in folder.iterdir()] == ["notes.txt"]
    assert (folder / "notes.txt").read_text() == "not gruel's\n"


def test_rebuild_replaces_folder(gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "mir8"
    folder.mkdir(parents=True)
    (folder / "mir8.spice").write_text("* an earlier netlist\n")
    code, _, err = gruel(GOOD)
    assert code == 0, err
    assert sorted(p.name for p in folder.iterdir()) == FILES
    assert ".subckt mir8 IN OUT VSS" in (folder / "mir8.spice").read_text()
    assert [p.name for p in (tmp_path / "build").iterdir()] == ["mir8"]
    code, _, err = gruel(GOOD)  # and once more over its own output
    assert code == 0, err
    assert sorted(p.name for p in folder.iterdir()) == FILES
    assert [p.name for p in (tmp_path / "build").iterdir()] == ["mir8"]


def test_folder_mode_follows_umask(mir8):
    folder, _ = mir8
    mask = os.umask(0)
    os.umask(mask)
    assert stat.S_IMODE(folder.stat().st_mode) == 0o777 & ~mask


def test_control_character_in_argument_refused(gruel, tmp_path, monkeypatch):
    # a newline in -o would end the SPICE header comment that quotes the command
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(GOOD[:-1] + ["a\nb/mir8"])
    assert code == 2
    assert len(err.splitlines()) == 1
    assert list(tmp_path.iterdir()) == []
