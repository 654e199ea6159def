"""Post-script arithmetic (src/gruel/measure.py) on hand-made logs, samples and traces."""

import pytest

from gruel.measure import (MeasureError, bend_ratio, chord_bend, compliance_edge, inl_pct_fs, model_err_pct, read_figures,
                           read_samples)
from gruel.model import Integrator, ramp

TRANSIENT = [0.0, 0.5, 1.0, 0.25]  # swing 1.0


@pytest.mark.parametrize("offset, pct", [(0.0301, 3.01), (0.0299, 2.99)])
def test_model_err_at_three_pct(offset, pct):
    model = list(TRANSIENT)
    model[1] += offset
    assert model_err_pct(TRANSIENT, model) == pytest.approx(pct, rel=1e-9)


@pytest.mark.parametrize("errors", [[0.02, 0.01, 0.0, -0.005], [0.005, 0.0, -0.01, -0.02]])
def test_model_err_picks_largest(errors):
    model = [t + e for t, e in zip(TRANSIENT, errors)]
    assert model_err_pct(TRANSIENT, model) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("transient, model", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0], [0.0, 1.0]),
    ([1.0, 1.0, 1.0], [1.0, 1.1, 1.0]),
])
def test_model_err_refused(transient, model):
    with pytest.raises(MeasureError):
        model_err_pct(transient, model)


def test_read_figures(tmp_path):
    log = tmp_path / "bench.log"
    log.write_text("Circuit: bench\n\nro = 1.7000000000e+09\n  v(out) = 1.2500e-01\nother = abc\n")
    assert read_figures(log, ["ro", "v(out)"]) == {"ro": 1.7e9, "v(out)": 0.125}


def test_read_figures_reads_past_a_commented_line(tmp_path):
    log = tmp_path / "bench.log"
    log.write_text("# ro = 5 from an older run\nro = 1.7e9\n")
    assert read_figures(log, ["ro"]) == {"ro": 1.7e9}


@pytest.mark.parametrize("text, names", [
    ("ro = abc\n", ["ro"]),
    ("ro = nan\n", ["ro"]),
    ("ro = 1.7e9\n", ["ro", "cint"]),
    ("ro = 1.7e9\nro = 1.8e9\n", ["ro"]),
])
def test_bad_log_refused(tmp_path, text, names):
    log = tmp_path / "bench.log"
    log.write_text(text)
    with pytest.raises(MeasureError, match="bench.log"):
        read_figures(log, names)


def test_missing_log_refused(tmp_path):
    with pytest.raises(MeasureError, match="none.log"):
        read_figures(tmp_path / "none.log", ["ro"])


def test_read_samples(tmp_path):
    data = tmp_path / "vout.txt"
    data.write_text(" 0.000000e+00  1.280000e-01\n 1.000000e-05  1.521759e-01\n\n")
    assert read_samples(data) == [(0.0, 0.128), (1e-5, 0.1521759)]


@pytest.mark.parametrize("text", [
    "0 0.1\n1e-5 0.2 0.3\n",
    "0 0.1\n1e-5 abc\n",
    "",
    "0 0.1\n1e-5 0.2\n1e-5 0.3\n",
    "0 0.1\n1e-5 0.2\n0.5e-5 0.3\n",
])
def test_bad_samples_refused(tmp_path, text):
    data = tmp_path / "vout.txt"
    data.write_text(text)
    with pytest.raises(MeasureError, match="vout.txt"):
        read_samples(data)


def test_missing_samples_refused(tmp_path):
    with pytest.raises(MeasureError, match="none.txt"):
        read_samples(tmp_path / "none.txt")


def test_chord_bend_by_hand():
    # chord 0, 0.5, 1.0
    assert chord_bend([0.0, 0.6, 1.0]) == pytest.approx(0.1)
    assert chord_bend([0.0, 0.4, 1.0]) == pytest.approx(-0.1)


# interior distances from the chord 0, 1/3, 2/3, 1
@pytest.mark.parametrize("first, second, bend", [
    (0.2, -0.1, 0.2),
    (-0.1, 0.2, 0.2),
    (-0.2, 0.1, -0.2),
    (0.1, -0.2, -0.2),
])
def test_chord_bend_keeps_the_larger_with_its_sign(first, second, bend):
    assert chord_bend([0.0, 1 / 3 + first, 2 / 3 + second, 1.0]) == pytest.approx(bend)


@pytest.mark.parametrize("samples", [
    [0.0, 1.0],
    [0.0, float("nan"), 1.0],
    [0.0, float("inf"), 1.0],
    [0.0, "abc", 1.0],
    [0.0, None, 1.0],
])
def test_chord_bend_refuses_a_garbled_trace(samples):
    with pytest.raises(MeasureError, match="chord_bend"):
        chord_bend(samples)


def test_bend_ratio_halved_r_o():
    transient = ramp(Integrator(r_o=1.7e9, c=1e-12), 1, 2.5e-9, 0.128, 11)
    model = ramp(Integrator(r_o=0.85e9, c=1e-12), 1, 2.5e-9, 0.128, 11)
    assert chord_bend(transient) > 0
    assert 1.8 < bend_ratio(transient, model) < 2.2


def test_bend_ratio_straight_transient_refused():
    with pytest.raises(MeasureError):
        bend_ratio([0.0, 0.5, 1.0], [0.0, 0.6, 1.0])


# inl_pct_fs: 9 codes on the line 10 counts per nA, one of them moved
INPUTS = [k * 2.5 for k in range(9)]


def line_codes():
    return [25.0 * k for k in range(9)]


@pytest.mark.parametrize("moved", [0, 8])
def test_inl_largest_at_either_end(moved):
    codes = line_codes()
    codes[moved] += 3
    # the fit moves with the code: a lone offset d at an end of 9 points leaves d (1 - 1/9 - 16/60) from the line
    expected = 3 * (1 - 1 / 9 - 16 / 60) / 256 * 100
    assert inl_pct_fs(INPUTS, codes) == pytest.approx(expected, rel=1e-9)


def test_inl_just_past_one_percent():
    codes = line_codes()
    # at the middle input a lone offset d leaves d (1 - 1/9) from the line
    codes[4] += 2.5601 / (1 - 1 / 9)
    assert inl_pct_fs(INPUTS, codes) > 1.0
    codes = line_codes()
    codes[4] += 2.5599 / (1 - 1 / 9)
    assert inl_pct_fs(INPUTS, codes) < 1.0


def test_inl_refuses_bad_input():
    with pytest.raises(MeasureError):
        inl_pct_fs(INPUTS, line_codes()[:8])
    with pytest.raises(MeasureError):
        inl_pct_fs([1.0] * 9, line_codes())
    with pytest.raises(MeasureError):
        inl_pct_fs(INPUTS, line_codes()[:8] + [float("nan")])


# compliance_edge: a current that follows its line and then drops away
def sweep(edge, side):
    points = []
    for k in range(101):
        v = k * 0.01
        line = 1e-8 - 1e-10 * (v - 0.5)
        beyond = v - edge if side == "above" else edge - v
        points.append((v, line - (1e-8 * beyond * 10 if beyond > 0 else 0.0)))
    return points


@pytest.mark.parametrize("side, edge", [("above", 0.8), ("below", 0.2)])
def test_edge_found_on_either_side(side, edge):
    # 1 % of 10 nA is 0.1 nA, reached 0.001 V past the knee
    found = compliance_edge(sweep(edge, side), 0.5, -1e-10, side)
    assert found == pytest.approx(edge + (0.001 if side == "above" else -0.001), abs=1e-9)


# a flat 10 nA about 0.5 V, short by short_pct at 0.8 V (or 0.2 V) and by beyond_pct one sample further
def knee(side, short_pct, beyond_pct):
    shortfalls = {8: short_pct, 9: beyond_pct} if side == "above" else {2: short_pct, 1: beyond_pct}
    return [(k / 10, 1e-8 * (1 - shortfalls.get(k, 0.0) / 100)) for k in range(11)]


@pytest.mark.parametrize("side, edge", [
    # 1.01 % short at 0.8 V puts the edge 1 / 1.01 of the way from 0.7 V
    ("above", 0.7 + 0.1 / 1.01),
    ("below", 0.3 - 0.1 / 1.01),
])
def test_edge_just_outside_one_percent(side, edge):
    assert compliance_edge(knee(side, 1.01, 5.0), 0.5, 0.0, side) == pytest.approx(edge, abs=1e-9)


@pytest.mark.parametrize("side, edge", [
    # 0.99 % short at 0.8 V is inside, and 2 % at 0.9 V puts the edge 0.01 / 1.01 of the way from 0.8 V
    ("above", 0.8 + 0.1 * 0.01 / 1.01),
    ("below", 0.2 - 0.1 * 0.01 / 1.01),
])
def test_edge_just_inside_one_percent(side, edge):
    assert compliance_edge(knee(side, 0.99, 2.0), 0.5, 0.0, side) == pytest.approx(edge, abs=1e-9)


@pytest.mark.parametrize("side", ["above", "below"])
def test_edge_not_found_just_inside_one_percent(side):
    with pytest.raises(MeasureError, match="stays within"):
        compliance_edge(knee(side, 0.99, 0.99), 0.5, 0.0, side)


def test_edge_refuses_a_sweep_without_one():
    flat = [(k * 0.01, 1e-8) for k in range(101)]
    with pytest.raises(MeasureError, match="stays within"):
        compliance_edge(flat, 0.5, 0.0, "above")


def test_edge_refuses_bad_input():
    with pytest.raises(MeasureError):
        compliance_edge(sweep(0.8, "above"), 1.5, 0.0, "above")
    with pytest.raises(MeasureError):
        compliance_edge(sweep(0.8, "above"), 0.5, 0.0, "sideways")
    with pytest.raises(MeasureError):
        compliance_edge([(0.0, 1.0), (0.0, 1.0), (0.1, 1.0)], 0.05, 0.0, "above")


def test_fit_slope_in_either_order_and_refused_when_flat():
    from gruel.measure import fit_slope

    assert fit_slope([0, 1, 2, 3], [1, 3, 5, 7]) == 2
    assert fit_slope([3, 2, 1, 0], [7, 5, 3, 1]) == 2
    with pytest.raises(MeasureError, match="inputs are all equal"):
        fit_slope([1, 1, 1], [1, 2, 3])
    with pytest.raises(MeasureError, match="3 inputs but 4 codes"):
        fit_slope([0, 1, 2], [0, 1, 2, 3])
