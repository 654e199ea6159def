"""gruel mirror on pfet_01v8_lvt: the integrator's mirror pmir, its benches, and bad input."""

import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import GOOD_PMIR, apply_changes, assert_refused, gds_layers, labels

ROOT = Path(__file__).resolve().parents[1]
FILES = ["pmir.gds", "pmir.placement.json", "pmir.placement.txt", "pmir.spice"]
TOL = 1e-4  # um
NWELL_ENC_NM = 180
NWELL, DIFF, TAP, MET1 = (64, 20), (65, 20), (65, 44), (68, 20)
NSDM, PSDM = (93, 44), (94, 20)


# files, netlist and report

def test_folder_holds_the_four_files(pmir):
    folder, _ = pmir
    assert sorted(p.name for p in folder.iterdir()) == FILES
    assert [p.name for p in folder.parent.iterdir()] == ["pmir"]


def test_spice(pmir):
    folder, _ = pmir
    lines = (folder / "pmir.spice").read_text().splitlines()
    assert ".subckt pmir IN OUT VDD" in lines
    assert lines[-1] == ".ends pmir"
    header = lines[:lines.index(".subckt pmir IN OUT VDD")]
    assert header and all(ln.startswith("*") for ln in header)
    devs = {d[0]: d for d in (ln.split() for ln in lines if ln[:1].upper() == "X")}
    assert sorted(devs) == ["XIN", "XOUT"]  # the two dummies are not listed
    assert devs["XIN"][1:5] == ["IN", "IN", "VDD", "VDD"]  # d g s b
    assert devs["XOUT"][1:5] == ["OUT", "IN", "VDD", "VDD"]
    for d in devs.values():
        assert d[5:] == ["sky130_fd_pr__pfet_01v8_lvt", "w=10", "l=20", "m=2"]


def test_report(pmir):
    _, rep = pmir
    assert rep["cell"] == "pmir"
    assert rep["unit"] == {"device": "pfet_01v8_lvt", "w_um": 10.0, "l_um": 20.0}
    assert (rep["rows"], rep["cols"]) == (1, 6)
    assert rep["groups"]["D"]["count"] == 2 and rep["groups"]["D"]["role"] == "input"
    assert rep["groups"]["A"]["count"] == 2 and rep["groups"]["A"]["role"] == "output"
    assert rep["dummies"] == 2
    order = [u["group"] for u in sorted(rep["units"], key=lambda u: u["col"])]
    assert order == ["dummy", "A", "D", "D", "A", "dummy"]
    assert rep["ports"] == ["IN", "OUT", "VDD"]
    assert rep["shields"] == []
    assert len(rep["guards"]) == 1
    ring = rep["guards"][0]
    assert (ring["kind"], ring["layer"], ring["net"]) == ("nwell", "tap", "VDD")
    x0, y0, x1, y1 = ring["inner_um"]
    for u in rep["units"]:
        assert x0 < u["x_um"] < x1 and y0 < u["y_um"] < y1, u


def test_centroids_by_hand(pmir):
    """One row, D A D D A D: columns 0 and 5 are dummies, 2 and 3 the input, 1 and 4 the output.

    Unit centre: x = col * pitch_x + diff_len / 2, y = w / 2 (um), diff_len being twice the x of column 0.
    """
    _, rep = pmir
    px, _ = rep["pitch_um"]
    w = rep["unit"]["w_um"]
    half = next(u for u in rep["units"] if u["col"] == 0)["x_um"]

    def x(col):
        return col * px + half

    d = ((x(2) + x(3)) / 2, w / 2)
    a = ((x(1) + x(4)) / 2, w / 2)
    centre = (sum(x(c) for c in range(6)) / 6, w / 2)
    assert d == pytest.approx((2.5 * px + half, 5.0), abs=TOL)
    assert a == pytest.approx(d, abs=TOL) and centre == pytest.approx(d, abs=TOL)

    assert rep["groups"]["D"]["centroid_um"] == pytest.approx(list(d), abs=TOL)
    assert rep["groups"]["A"]["centroid_um"] == pytest.approx(list(a), abs=TOL)
    assert rep["centre_um"] == pytest.approx(list(centre), abs=TOL)
    for u in rep["units"]:
        assert [u["x_um"], u["y_um"]] == pytest.approx([x(u["col"]), w / 2], abs=TOL), u


# layout

@pytest.fixture(scope="module")
def layout(pmir):
    folder, _ = pmir
    return gds_layers(folder, "pmir")


def test_nwell_holds_ring_and_units(layout):
    _, _, region = layout
    nwell = region(*NWELL)
    assert nwell.merged().count() == 1
    assert (region(*TAP).sized(NWELL_ENC_NM) - nwell).is_empty()
    assert (region(*DIFF).sized(NWELL_ENC_NM) - nwell).is_empty()


def test_implants(layout):
    _, _, region = layout
    diff, tap = region(*DIFF), region(*TAP)
    assert (diff - region(*PSDM)).is_empty()
    assert (tap - region(*NSDM)).is_empty()
    assert (diff & region(*NSDM)).is_empty() and (tap & region(*PSDM)).is_empty()


def test_vdd_label_on_the_ring_metal(layout):
    ly, top, region = layout
    ring_m1 = region(*MET1).interacting(region(*TAP))
    vdd = [(x, y) for ln, dt, text, x, y in labels(ly, top) if text == "VDD" and (ln, dt) == (68, 5)]
    assert vdd
    for x, y in vdd:
        assert not (ring_m1 & kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()


def test_gruel_check_passes(pmir, gruel):
    folder, _ = pmir
    code, out, err = gruel(["check", str(folder)])
    assert (code, err) == (0, "")
    lines = out.splitlines()
    assert [ln.split(":")[0] for ln in lines] == ["PASS pattern", "PASS guard", "PASS shield", "PASS ports"]
    assert lines[1].startswith("PASS guard: nwell ring VDD: one tap loop")


# bad input

@pytest.mark.parametrize("changes, arg, words", [
    (["--unit", "pfet_01v8_lvt:w=10,l=0.3"], "--unit", ["l=0.3", "0.35"]),
    (["--unit", "pfet_01v8_lvt:w=10,l=0.345"], "--unit", ["l=0.345", "0.35"]),
    (["--guard", "ptap"], "--guard", ["ptap", "pMOS", "expected nwell"]),
    (["--unit", "nfet_01v8_lvt:w=10,l=20"], "--guard", ["nwell", "nMOS", "expected ptap"]),
    (["--pattern", "DADAAD", "--ratio", "1:3"], "--pattern", ["not common-centroid", "input D at ("]),
    (["--unit", "cap_mim_m3_1:w=5,l=5"], "--unit", ["not a transistor"]),
], ids=["l=0.3", "l=0.345", "ptap", "nfet-nwell", "off-centre", "mim"])
def test_bad_input(changes, arg, words, gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, out, err = gruel(apply_changes(GOOD_PMIR, changes))
    assert_refused(code, out, err, arg, tmp_path)
    for word in words:
        assert word in err


def test_l_at_the_model_edge_builds(gruel, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, _, err = gruel(apply_changes(GOOD_PMIR, ["--unit", "pfet_01v8_lvt:w=10,l=0.35"]))
    assert code == 0, err
    assert "l=0.35 m=2" in (tmp_path / "build" / "pmir" / "pmir.spice").read_text()


# benches, on ideal stand-ins of pmir: IN sits 0.4 V below VDD and F copies its current into OUT

def stand_in(gain: float, extra: str = "") -> str:
    return f""".subckt pmir IN OUT VDD
Vin VDD IN 0.4
F1 VDD OUT Vin {gain}
{extra}
.ends pmir"""


def run_bench(deck: str, cell: str, tmp_path: Path) -> tuple[int, dict[str, float]]:
    """The bench with `cell` put after its title line, at vdd = 1.2 V: (exit status, printed figures)."""
    lines = (ROOT / deck).read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join([lines[0], ".param vdd=1.2", cell] + lines[1:]) + "\n")
    res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"^(\w+) = (\S+)$", res.stdout, flags=re.M)
    return res.returncode, {name: float(value) for name, value in found}


@pytest.mark.parametrize("gain, err_pct", [(1.0, 0.0), (1.009, 0.9), (1.011, 1.1), (0.989, 1.1)])
def test_ratio_bench_either_side_of_1_pct(gain, err_pct, tmp_path):
    code, figures = run_bench("benches/pmir_ratio.sp", stand_in(gain), tmp_path)
    assert code == 0
    assert figures["err_pct_10n"] == pytest.approx(err_pct, abs=1e-6)
    assert figures["err_pct_20n"] == pytest.approx(err_pct, abs=1e-6)


def test_ratio_bench_holds_out_at_in(tmp_path):
    # a resistor from IN to OUT carries nothing when OUT sits at V(IN)
    code, figures = run_bench("benches/pmir_ratio.sp", stand_in(1.0, "Rleak IN OUT 1e6"), tmp_path)
    assert code == 0
    assert figures["err_pct_10n"] == pytest.approx(0.0, abs=1e-6)


def test_compliance_bench_by_hand(tmp_path):
    # 1 GOhm from VDD to OUT adds (1.2 - V(OUT)) / 1 GOhm to the copied current
    code, figures = run_bench("benches/study/pmir_compliance.sp", stand_in(1.0, "Rout VDD OUT 1e9"), tmp_path)
    assert code == 0
    for vout, tag in ((0.3, "0v3"), (0.5, "0v5"), (0.7, "0v7"), (0.9, "0v9")):
        extra_na = 1.2 - vout
        assert figures[f"iout_na_10n_{tag}"] == pytest.approx(10 + extra_na, rel=1e-6)
        assert figures[f"iout_na_20n_{tag}"] == pytest.approx(20 + extra_na, rel=1e-6)
        assert figures[f"err_pct_10n_{tag}"] == pytest.approx(extra_na * 10, rel=1e-6)
        assert figures[f"err_pct_20n_{tag}"] == pytest.approx(extra_na * 5, rel=1e-6)
    assert figures["vin_10n"] == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("deck", ["benches/pmir_ratio.sp", "benches/study/pmir_compliance.sp"])
@pytest.mark.parametrize("cell", ["", ".subckt pmir IN OUT\nVin 0 IN 0.4\n.ends pmir"], ids=["missing", "two-ports"])
def test_bench_without_a_good_cell_fails(deck, cell, tmp_path):
    code, figures = run_bench(deck, cell, tmp_path)
    assert code != 0
    assert figures == {}
