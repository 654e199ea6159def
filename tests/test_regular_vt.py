"""The regular-Vt devices nfet_01v8 and pfet_01v8: drawn with no lvtn, sized by their own model bins."""

from __future__ import annotations

import klayout.db as kdb
import pytest
from conftest import gruel_process


def lvtn_area(gds) -> int:
    layout = kdb.Layout()
    layout.read(str(gds))
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(125, 44))).area()


@pytest.mark.parametrize("unit, lvtn", [("nfet_01v8:w=2,l=1", False), ("nfet_01v8_lvt:w=2,l=1", True)])
def test_lvtn_only_on_low_vt(tmp_path, unit, lvtn):
    result = gruel_process(["mirror", "--unit", unit, "--ratio", "1:1", "--pattern", "DADDAD", "--guard", "ptap",
                            "-o", "build/m"], tmp_path)
    assert result.returncode == 0, result.stderr
    assert (lvtn_area(tmp_path / "build" / "m" / "m.gds") > 0) == lvtn
    model = unit.split(":")[0]
    assert f" sky130_fd_pr__{model} w=2 l=1" in (tmp_path / "build" / "m" / "m.spice").read_text()


@pytest.mark.parametrize("unit, ok", [("pfet_01v8:w=0.42,l=0.15", True), ("pfet_01v8_lvt:w=0.42,l=0.15", False),
                                      ("pfet_01v8:w=0.42,l=0.145", False), ("nfet_01v8:w=0.41,l=0.15", False)])
def test_each_model_keeps_its_bins(tmp_path, unit, ok):
    result = gruel_process(["pair", "--unit", unit, "--pattern", "ABBA", "--dummies", "1", "--guard",
                            "nwell" if unit.startswith("p") else "ptap", "-o", "build/p"], tmp_path)
    assert (result.returncode == 0) == ok, result.stderr
    if not ok:
        assert result.returncode == 2 and len(result.stderr.strip().splitlines()) == 1
        assert not (tmp_path / "build").exists()
