"""gruel pair: the good build and bad input."""

import re

import klayout.db as kdb
import pytest

from conftest import GOOD_PAIR, apply_changes, gds_layers, labels, off_grid_points, read_bad_cases, assert_refused

FILES = ["pair.gds", "pair.placement.json", "pair.placement.txt", "pair.spice"]
TOL = 1e-4  # um
NWELL_ENC_NM = 180  # diff/tap.8 and diff/tap.10: n-well beyond p-diffusion and n-tap
# GDS layer/datatype
NWELL, DIFF, TAP, LICON, LI, MCON, MET1, MET2 = (64, 20), (65, 20), (65, 44), (66, 44), (67, 20), (67, 44), (68, 20), (69, 20)
NSDM, PSDM = (93, 44), (94, 20)
METAL_LABELS = {(68, 5): MET1, (69, 5): MET2}  # label layer -> drawing layer
PORTS = ["DA", "DB", "GA", "GB", "S", "NW"]


# ---------------------------------------------------------------------------------------------
# the files, the netlist and the report

def test_folder_holds_the_four_files(pair):
    folder, _ = pair
    assert sorted(p.name for p in folder.iterdir()) == FILES
    assert [p.name for p in folder.parent.iterdir()] == ["pair"]  # no temporary folder beside it


def test_spice(pair):
    folder, _ = pair
    lines = (folder / "pair.spice").read_text().splitlines()
    assert ".subckt pair DA DB GA GB S NW" in lines
    assert lines[-1] == ".ends pair"
    header = lines[:lines.index(".subckt pair DA DB GA GB S NW")]
    assert header and all(ln.startswith("*") for ln in header)
    devs = [ln.split() for ln in lines if ln[:1].upper() == "X"]
    assert len(devs) == 2  # two groups; no dummy listed
    by_name = {d[0]: d for d in devs}
    assert sorted(by_name) == ["XA", "XB"]
    for g, d in by_name.items():
        g = g[1:]
        assert d[1:5] == [f"D{g}", f"G{g}", "S", "NW"]  # d g s b: bulk on the n-well port
        assert d[5:] == ["sky130_fd_pr__pfet_01v8_lvt", "w=4", "l=0.5", "m=4"]


def test_report_groups_and_dummies(pair):
    _, rep = pair
    assert rep["cell"] == "pair"
    assert rep["unit"] == {"device": "pfet_01v8_lvt", "w_um": 4.0, "l_um": 0.5}
    assert (rep["rows"], rep["cols"]) == (2, 6)
    assert sorted(rep["groups"]) == ["A", "B"]
    for g in ("A", "B"):
        assert rep["groups"][g]["count"] == 4
        assert rep["groups"][g]["role"] == "pair"
    assert rep["dummies"] == 4
    dummies = sorted((u["row"], u["col"]) for u in rep["units"] if u["group"] == "dummy")
    assert dummies == [(0, 0), (0, 5), (1, 0), (1, 5)]  # one column at each end of every row
    assert rep["common_centroid"] is True
    assert rep["ports"] == PORTS
    assert rep["shields"] == []


def test_guard_ring_recorded(pair):
    _, rep = pair
    assert len(rep["guards"]) == 1
    ring = rep["guards"][0]
    assert (ring["kind"], ring["layer"], ring["net"]) == ("nwell", "tap", "NW")
    assert {"A", "B"} <= set(ring["encloses"])
    x0, y0, x1, y1 = ring["inner_um"]
    for u in rep["units"]:
        assert x0 < u["x_um"] < x1 and y0 < u["y_um"] < y1, u
    text = (pair[0] / "pair.placement.txt").read_text()
    assert re.search(r"^guard: nwell ring on tap, net NW, encloses A, B\b", text, flags=re.M), text


def flat(points):
    return [v for p in points for v in p]


# ---------------------------------------------------------------------------------------------
# item 7: the report's centroids against a hand calculation

def test_centroids_by_hand(pair):
    """D ABBA D / D BAAB D: columns 0 and 5 are the dummies of --dummies 1.

    Unit centre: x = col * pitch_x + diff_len / 2, y = row * pitch_y + w / 2 (um), the unit's diffusion drawn
    from (col * pitch_x, row * pitch_y). diff_len is twice the x of column 0.
    """
    _, rep = pair
    px, py = rep["pitch_um"]
    w = rep["unit"]["w_um"]
    first = next(u for u in rep["units"] if u["row"] == 0 and u["col"] == 0)
    half = first["x_um"]

    def x(col):
        return col * px + half

    def y(row):
        return row * py + w / 2

    # row 0 is the first row of the pattern: D A B B A D; row 1: D B A A B D
    where = {
        "A": [(x(1), y(0)), (x(4), y(0)), (x(2), y(1)), (x(3), y(1))],
        "B": [(x(2), y(0)), (x(3), y(0)), (x(1), y(1)), (x(4), y(1))],
        "dummy": [(x(0), y(0)), (x(5), y(0)), (x(0), y(1)), (x(5), y(1))],
    }
    # A: columns 1, 4, 2, 3 -> mean column 2.5; rows 0, 0, 1, 1 -> mean row 0.5. B the same.
    a = ((x(1) + x(4) + x(2) + x(3)) / 4, (2 * y(0) + 2 * y(1)) / 4)
    b = ((x(2) + x(3) + x(1) + x(4)) / 4, (2 * y(0) + 2 * y(1)) / 4)
    centre = (sum(x(c) for c in range(6)) / 6, (y(0) + y(1)) / 2)  # all 12 units, dummies with them
    assert a == pytest.approx((2.5 * px + half, py / 2 + w / 2), abs=TOL)
    assert centre == pytest.approx(a, abs=TOL)

    assert rep["groups"]["A"]["centroid_um"] == pytest.approx(list(a), abs=TOL)
    assert rep["groups"]["B"]["centroid_um"] == pytest.approx(list(b), abs=TOL)
    assert rep["centre_um"] == pytest.approx(list(centre), abs=TOL)
    placed = {}
    for u in rep["units"]:
        placed.setdefault(u["group"], []).append((u["x_um"], u["y_um"]))
    for g, pts in where.items():
        assert flat(sorted(placed[g])) == pytest.approx(flat(sorted(pts)), abs=TOL), g


def test_report_places_match_the_drawn_diffusion(pair):
    """Each unit's place in the report is the centre of one drawn p-diffusion box in the GDS."""
    folder, rep = pair
    _, _, region = gds_layers(folder, "pair")
    assert all(p.is_box() for p in region(*DIFF).each())
    boxes = [p.bbox() for p in region(*DIFF).each()]
    drawn = sorted(((b.left + b.right) / 2000, (b.bottom + b.top) / 2000) for b in boxes)
    reported = sorted((u["x_um"], u["y_um"]) for u in rep["units"])
    assert len(drawn) == 12
    assert flat(drawn) == pytest.approx(flat(reported), abs=TOL)


# ---------------------------------------------------------------------------------------------
# the layout

@pytest.fixture(scope="module")
def layout(pair):
    folder, _ = pair
    return gds_layers(folder, "pair")


def test_gds_top_cell_and_5nm_grid(layout):
    ly, top, _ = layout
    assert ly.dbu == pytest.approx(0.001)
    assert [c.name for c in ly.top_cells()] == ["pair"]
    bad, n = off_grid_points(ly)
    assert bad == []
    assert n > 1000


def test_tap_ring_is_one_closed_loop(layout, pair):
    _, _, region = layout
    tap = region(*TAP).merged()
    assert tap.count() == 1
    loop = next(tap.each())
    assert loop.holes() == 1  # a closed ring: one polygon with one hole
    hole = kdb.Region(kdb.Polygon(list(loop.each_point_hole(0))))
    assert (region(*DIFF) - hole).is_empty()  # every unit inside the ring
    assert (tap - region(*LI)).is_empty() and (tap - region(*MET1)).is_empty()  # li and met1 along all of it
    assert region(*LICON).interacting(tap).count() > 40
    assert region(*MCON).interacting(tap).count() > 40
    # the ring is where the report says: inner box and width
    ring = pair[1]["guards"][0]
    x0, y0, x1, y1 = (round(v * 1000) for v in ring["inner_um"])
    wd = round(ring["width_um"] * 1000)
    assert tap.bbox() == kdb.Box(x0 - wd, y0 - wd, x1 + wd, y1 + wd)
    assert hole.bbox() == kdb.Box(x0, y0, x1, y1)


def test_nwell_holds_ring_and_units(layout):
    _, _, region = layout
    nwell = region(*NWELL)
    assert nwell.merged().count() == 1
    assert (region(*TAP).sized(NWELL_ENC_NM) - nwell).is_empty()  # 0.18 um to spare around the n-tap ring
    assert (region(*DIFF).sized(NWELL_ENC_NM) - nwell).is_empty()  # and around the p-diffusion


def test_implants(layout):
    _, _, region = layout
    diff, tap, psdm, nsdm = region(*DIFF), region(*TAP), region(*PSDM), region(*NSDM)
    assert not psdm.is_empty() and not nsdm.is_empty()
    assert (diff - psdm).is_empty()  # p+ over the units' diffusion
    assert (tap - nsdm).is_empty()  # n+ over the ring
    assert (diff & nsdm).is_empty() and (tap & psdm).is_empty()


def test_port_labels_on_metal(layout):
    ly, top, region = layout
    found = {}
    for ln, dt, text, x, y in labels(ly, top):
        drawing = METAL_LABELS.get((ln, dt))
        on_metal = drawing is not None and not (region(*drawing) & kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()
        found.setdefault(text, []).append(on_metal)
    for port in PORTS:
        assert any(found.get(port, [])), f"{port}: no label on met1 or met2 metal; found {found}"


def test_nw_label_on_the_ring_metal(layout):
    """The n-well port is labelled on the ring's met1."""
    ly, top, region = layout
    ring_m1 = region(*MET1).interacting(region(*TAP))
    nw = [(x, y) for ln, dt, text, x, y in labels(ly, top) if text == "NW" and (ln, dt) == (68, 5)]
    assert nw
    for x, y in nw:
        assert not (ring_m1 & kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()


# ---------------------------------------------------------------------------------------------
# bad input

def snapshot(folder):
    return {p.relative_to(folder): p.read_bytes() for p in sorted(folder.rglob("*")) if p.is_file()}


@pytest.mark.parametrize("arg, changes", read_bad_cases("pair_bad_input.txt"))
def test_bad_input(arg, changes, gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, out, err = gruel(apply_changes(GOOD_PAIR, changes))
    assert_refused(code, out, err, arg, tmp_path)


def test_cases_file_read():
    assert len(read_bad_cases("pair_bad_input.txt")) >= 30


@pytest.mark.parametrize("unit, words", [
    ("pfet_01v8_lvt:w=4,l=0.3", ["l=0.3", "0.35"]),  # no model below L = 0.35 um
    ("pfet_01v8_lvt:w=4,l=0.345", ["l=0.345", "0.35"]),
    ("nokit_pfet:w=4,l=0.5", ["unknown device", "nokit_pfet"]),
])
def test_unit_refusal_says_why(unit, words, gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD_PAIR, ["--unit", unit]))
    assert code == 2
    for word in words:
        assert word in err


def test_l_at_the_model_edge_builds(gruel, tmp_path, monkeypatch):
    """L = 0.35 um is the shortest pfet_01v8_lvt the kit models: built."""
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD_PAIR, ["--unit", "pfet_01v8_lvt:w=4,l=0.35"]))
    assert code == 0, err
    assert "l=0.35 m=4" in (tmp_path / "build" / "pair" / "pair.spice").read_text()


@pytest.mark.parametrize("pattern, counts", [("ABB", "1 unit of A and 2 of B"), ("AABBB/BBBAA", "4 units of A and 6 of B")])
def test_unequal_counts_named(pattern, counts, gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD_PAIR, ["--pattern", pattern]))
    assert code == 2
    assert counts in err and "equal counts" in err


# a MIM unit once was refused naming --guard (fixed in cli.pair: the unit's kind is checked first)
def test_capacitor_unit_refused_on_unit(gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD_PAIR, ["--unit", "cap_mim_m3_1:w=5,l=5"]))
    assert code == 2
    assert len(err.splitlines()) == 1
    assert list(tmp_path.iterdir()) == []
    assert "--unit" in err


@pytest.mark.parametrize("changes", [["--pattern", "ABAB"], ["--guard", "ptap"], ["--unit", "nokit_pfet:w=4,l=0.5"]])
def test_bad_input_leaves_existing_folder_alone(changes, gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "pair"
    folder.mkdir(parents=True)
    (folder / "pair.spice").write_bytes(b"* an earlier netlist\n")
    before = snapshot(tmp_path)
    code, _, _ = gruel(apply_changes(GOOD_PAIR, changes))
    assert code == 2
    assert snapshot(tmp_path) == before


def test_rebuild_replaces_folder(gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build" / "pair"
    folder.mkdir(parents=True)
    (folder / "pair.spice").write_text("* an earlier netlist\n")
    code, _, err = gruel(GOOD_PAIR)
    assert code == 0, err
    assert sorted(p.name for p in folder.iterdir()) == FILES
    assert ".subckt pair DA DB GA GB S NW" in (folder / "pair.spice").read_text()
    assert [p.name for p in (tmp_path / "build").iterdir()] == ["pair"]


def test_default_folder(gruel, tmp_path, monkeypatch):
    """-o left out: build/pair in the working folder."""
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD_PAIR, ["-o", "<none>"]))
    assert code == 0, err
    assert sorted(p.name for p in (tmp_path / "build" / "pair").iterdir()) == FILES
