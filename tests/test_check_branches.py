"""Each failing branch of gruel check, reached by one edit of a built array."""

from __future__ import annotations

import klayout.db as kdb
import pytest

from test_check import MET1, MET1_LABEL, MET2, MET2_LABEL, MET3_LABEL, TAP, check, edit_layer, edit_report, edit_texts
from test_check import built, copy  # noqa: F401  (fixtures)

NWELL, DIFF, POLY, LICON, MCON, NSDM, PSDM = (64, 20), (65, 20), (66, 20), (66, 44), (67, 44), (93, 44), (94, 20)

# mir8's ptap ring, outer and inner box in nm
MIR8_OUTER, MIR8_INNER = (-1350, -1290, 21320, 7190), (-940, -880, 20910, 6780)


def box(*nm) -> kdb.Region:
    return kdb.Region(kdb.Box(*nm))


def band(outer, inner) -> kdb.Region:
    return box(*outer) - box(*inner)


def second_hole(region):
    """A tap frame hung below mir8's bottom side: the loop gains a second hole, its place stays full."""
    return region + box(5000, -3000, 7000, -1290) - box(5410, -2590, 6590, -1290)


def line_of(lines: list[str], kind: str) -> str:
    return next(ln for ln in lines if ln.split(":")[0] in (f"PASS {kind}", f"FAIL {kind}"))


# ---------------------------------------------------------------------------------------------
# guard

RING_EDITS = {
    "ptap_without_psdm": ("mir8", PSDM, lambda r: r - box(5000, -1500, 6000, -800),
                          "FAIL guard: ptap ring VSS has no psdm at (5, -1.29; 6, -0.88) um"),
    "nwell_without_nsdm": ("pair", NSDM, lambda r: r - box(2000, -2000, 3000, -1200),
                           "FAIL guard: nwell ring NW has no nsdm at (2, -1.74; 3, -1.33) um"),
    "ptap_in_nwell": ("mir8", NWELL, lambda r: r + box(5000, -1500, 6000, -700),
                      "FAIL guard: ptap ring VSS lies in the n-well at (5, -1.29; 6, -0.88) um"),
    "nwell_ring_outside_nwell": ("pair", NWELL, lambda r: r - box(2000, -2000, 3000, -1200),
                                 "FAIL guard: nwell ring NW is outside the n-well at (2, -1.74; 3, -1.33) um"),
    "narrow_ring": ("mir8", TAP, lambda r: r - box(5000, -1290, 6000, -1200),
                    "FAIL guard: ptap ring VSS is narrower than its 0.41 um: no tap at (5, -1.29; 6, -1.2) um"),
    "second_hole": ("mir8", TAP, second_hole,
                    "FAIL guard: ptap ring VSS is not one closed tap loop (1 piece, 2 holes)"),
    "no_licon": ("mir8", LICON, lambda r: r - band(MIR8_OUTER, MIR8_INNER),
                 "FAIL guard: ptap ring VSS has no licon on its tap"),
    "no_mcon": ("mir8", MCON, lambda r: r - band(MIR8_OUTER, MIR8_INNER),
                "FAIL guard: ptap ring VSS has no mcon on it"),
    "no_met1": ("mir8", MET1, lambda r: r - band(MIR8_OUTER, MIR8_INNER),
                "FAIL guard: ptap ring VSS has no closed met1 loop over it (0 pieces: no met1 at "
                "(-1.35, -1.29; 21.32, 7.19) um); has no met1 to carry its net"),
}


@pytest.mark.parametrize("edit", list(RING_EDITS))
def test_ring_edit_fails(copy, edit, capsys):
    """One layer of a ring edited: the guard line names the fault."""
    design, layer, fn, line = RING_EDITS[edit]
    folder = copy(design)
    edit_layer(folder, layer, fn)
    code, lines, err = check(folder, capsys)
    assert (code, err) == (1, "")
    assert line_of(lines, "guard") == line


def _move_gate(rep):
    unit = rep["units"][0]  # the dummy at row 0 col 0
    assert (unit["group"], unit["x_um"], unit["y_um"]) == ("dummy", 0.785, 1.0)
    unit["y_um"] = -3.0


def test_gate_outside_ring_fails(copy, capsys):
    """A dummy gate moved 4 um down, below the ring, in the GDS and the report."""
    folder = copy("mir8")
    window = box(-100, -200, 1600, 2450)
    for layer in (DIFF, POLY):
        edit_layer(folder, layer, lambda r: r - window + (r & window).moved(0, -4000))
    edit_report(folder, _move_gate)
    code, lines, err = check(folder, capsys)
    assert (code, err) == (1, "")
    assert line_of(lines, "guard") == ("FAIL guard: ptap ring VSS does not enclose the gates at "
                                       "(0.285, -4; 1.285, -2) um")


def test_ring_without_label_fails(copy, capsys):
    """The ring's met1 carries no label."""
    folder = copy("mir8")
    edit_texts(folder, MET1_LABEL, lambda texts: [])
    code, lines, err = check(folder, capsys)
    assert (code, err) == (1, "")
    assert line_of(lines, "guard") == "FAIL guard: ptap ring VSS has no label on its met1"
    assert lines[-1] == "FAIL ports: port VSS has no label"


def test_ring_on_two_nets_fails(copy, capsys):
    """A label IN on the ring's met1, beside its own VSS."""
    folder = copy("mir8")
    edit_texts(folder, MET1_LABEL, lambda texts: texts + [("IN", 5000, -1085)])
    code, lines, err = check(folder, capsys)
    assert (code, err) == (1, "")
    assert line_of(lines, "guard") == "FAIL guard: ptap ring VSS its met1 carries VSS and also IN"


# ---------------------------------------------------------------------------------------------
# shield

def test_shield_on_two_nets_fails(copy, capsys):
    """A label B on the met2 plane, beside its own SH."""
    folder = copy("capbank")
    edit_texts(folder, MET2_LABEL, lambda texts: texts + [("B", 12000, 12000)])
    code, lines, err = check(folder, capsys)
    assert (code, err) == (1, "")
    assert line_of(lines, "shield") == "FAIL shield: met2 plane SH its met2 carries SH and also B"


def test_shield_on_other_net_exits_2(copy, capsys):
    """The plane's only label names B, not the recorded SH."""
    folder = copy("capbank")
    edit_texts(folder, MET2_LABEL, lambda texts: [("B", x, y) for t, x, y in texts])
    code, lines, err = check(folder, capsys)
    assert code == 2
    assert err == ("gruel check: error: report and GDS disagree: the met2 shield is recorded on net SH; "
                   "its met2 carries B (label B at (-1.25, -1.25) um)\n")


def test_shield_in_two_pieces_fails(copy, capsys):
    """A 40 nm slit across the plane between the columns of capm."""
    folder = copy("capbank")
    edit_layer(folder, MET2, lambda r: r - box(5400, -2000, 5440, 13000))
    code, lines, err = check(folder, capsys)
    assert (code, err) == (1, "")
    assert line_of(lines, "shield").startswith(
        "FAIL shield: met2 plane SH is in 2 pieces: (-1.5, -1.5; 5.4, 12.34) um, (5.44, -1.5; 12.34, 12.34) um; ")


def test_shield_short_of_one_side_fails(copy, capsys):
    """The plane ends at x = 10 um, inside the right column of capm."""
    folder = copy("capbank")
    edit_layer(folder, MET2, lambda r: r & box(-2000, -2000, 10000, 13000))
    code, lines, err = check(folder, capsys)
    assert (code, err) == (1, "")
    assert line_of(lines, "shield") == ("FAIL shield: met2 plane SH T1 is not covered at (10, 0; 10.84, 5) um; "
                                        "T3 is not covered at (10, 5.84; 10.84, 10.84) um")


@pytest.mark.parametrize("left, right", [(-1300, 12290), (-1450, 12140)])
def test_shield_names_the_least_margin(copy, left, right, capsys):
    """Margins of 1.3 and 1.45 um on the left and right columns, in both orders: the line gives 1.3 um."""
    folder = copy("capbank")
    edit_layer(folder, MET2, lambda r: r & box(left, -2000, right, 13000))
    code, lines, err = check(folder, capsys)
    assert (code, err) == (0, "")
    assert "covers T0, T1, T2, T3 by 1.3 um at least (1 um asked)" in line_of(lines, "shield")


# ---------------------------------------------------------------------------------------------
# ports

def test_port_label_off_metal_fails(copy, capsys):
    """The label B moved off the met3 plate."""
    folder = copy("capbank")
    edit_texts(folder, MET3_LABEL, lambda texts: [(t, -1200, -1200) for t, x, y in texts])
    code, lines, err = check(folder, capsys)
    assert (code, err) == (1, "")
    assert lines[-1] == "FAIL ports: the label B at (-1.2, -1.2) um lies on no met3"


# ---------------------------------------------------------------------------------------------
# pattern

def test_two_units_on_one_gate_fail(copy, capsys):
    """Unit row 0 col 2 recorded on the gate of col 1."""
    folder = copy("mir8")
    edit_report(folder, lambda r: r["units"][2].update(x_um=r["units"][1]["x_um"]))
    code, lines, err = check(folder, capsys)
    assert (code, err) == (1, "")
    assert lines[0].startswith("FAIL pattern: unit row 0 col 1 (A) and unit row 0 col 2 (A) are recorded on one "
                               "gate at (2.625, 1) um; "), lines[0]
    assert "the gate centred at (4.465, 1) um is not in the report" in lines[0]


def test_unrecorded_gate_fails(copy, capsys):
    """A gate drawn far from the array, in no report."""
    folder = copy("mir8")
    edit_layer(folder, DIFF, lambda r: r + box(30000, 30000, 31000, 31000))
    edit_layer(folder, POLY, lambda r: r + box(30400, 29800, 30600, 31200))
    code, lines, err = check(folder, capsys)
    assert (code, err) == (1, "")
    assert lines[0] == "FAIL pattern: the gate centred at (30.5, 30.5) um is not in the report"


def test_array_centre_off_fails(copy, capsys):
    """The recorded array centre 1.5 nm off the drawn one."""
    folder = copy("mir8")
    edit_report(folder, lambda r: r["centre_um"].__setitem__(0, round(r["centre_um"][0] + 0.0015, 4)))
    code, lines, err = check(folder, capsys)
    assert (code, err) == (1, "")
    assert lines[0] == ("FAIL pattern: the array centre is drawn at (9.985, 2.8125) um, recorded at "
                        "(9.9865, 2.8125) um, over 1 nm apart")


def _swap_groups(rep):
    """Units row 0 col 1 (A) and col 2 (B) trade groups; the recorded centroids follow the drawing."""
    first, second = rep["units"][1], rep["units"][2]
    first["group"], second["group"] = second["group"], first["group"]
    for name, group in rep["groups"].items():
        mine = [u for u in rep["units"] if u["group"] == name]
        group["centroid_um"] = [round(sum(u[k] for u in mine) / len(mine), 4) for k in ("x_um", "y_um")]


def test_group_off_common_centre_fails(copy, capsys):
    """Common centroid recorded, but two units of A and B trade places."""
    folder = copy("pair")
    edit_report(folder, _swap_groups)
    code, lines, err = check(folder, capsys)
    assert (code, err) == (1, "")
    assert lines[0] == ("FAIL pattern: group A centroid is drawn at (4.22, 5.51) um, 335.0 nm from the array centre "
                        "(3.885, 5.51) um, over 1 nm; group B centroid is drawn at (3.55, 5.51) um, 335.0 nm from "
                        "the array centre (3.885, 5.51) um, over 1 nm")


@pytest.mark.parametrize("first, second", [(0.0008, 0.0003), (0.0003, 0.0008)])
def test_pattern_names_the_worst_offset(copy, first, second, capsys):
    """Units row 0 col 1 and col 2 recorded 0.8 and 0.3 nm off, in both orders: the line gives 0.8 nm."""
    folder = copy("pair")

    def shift(rep):
        for unit, off in zip(rep["units"][1:3], (first, second)):
            unit["y_um"] = round(unit["y_um"] + off, 4)

    edit_report(folder, shift)
    code, lines, err = check(folder, capsys)
    assert (code, err) == (0, "")
    assert "each within 0.8 nm of its record" in lines[0], lines[0]
