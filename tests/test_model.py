"""The sampled integrator model (src/gruel/model.py) against hand numbers and the paper's DC gain."""

import math

import pytest

from gruel.model import Integrator, ModelError, integrator, loop, loop_code, ramp

I_DAC = 25.6e-9
C_LOOP = 1e-12
H = 10e-6


def test_paper_dc_gain():
    # r_o C = 17.34e6 x 0.1e-12 = 1.734 us, so Phi = exp(-10 / 1.734) = 0.00312909114
    # Gamma = r_o (1 - Phi) = 17.34e6 x 0.9968709089 = 17.2857416e6 ohm
    # H(1) = Gamma / (1 - Phi) = 17.2857416e6 / 0.9968709089 = 17.34e6 ohm
    model = Integrator(r_o=17.34e6, c=0.1e-12, h=H)
    assert model.phi == pytest.approx(0.00312909114, rel=1e-8)
    assert model.gamma == pytest.approx(17.2857416e6, rel=1e-8)
    assert model.gamma / (1 - model.phi) == pytest.approx(17.34e6, rel=1e-8)
    assert model.dc_gain == pytest.approx(17.34e6, rel=1e-8)


@pytest.mark.parametrize("r_o, c, phi", [
    # A h = -10e-6 / (17.34e6 * 0.1e-12) = -10e-6 / 1.734e-6 = -5.7670127, exp of that = 0.0031290911
    (17.34e6, 0.1e-12, 0.0031290911392956),
    # A h = -10e-6 / (1.7e9 * 1e-12) = -10e-6 / 1.7e-3 = -0.0058823529, exp of that = 0.9941349142
    (1.7e9, 1e-12, 0.99413491422311),
])
def test_phi_by_hand(r_o, c, phi):
    model = Integrator(r_o=r_o, c=c, h=H)
    assert model.phi == pytest.approx(phi, rel=1e-9)
    assert model.gamma == pytest.approx(r_o * (1 - phi), rel=1e-9)


def test_no_leak():
    model = Integrator(r_o=math.inf, c=C_LOOP)
    assert model.phi == 1.0
    assert model.gamma == H / C_LOOP


def test_ramp_starts_at_v0():
    trace = ramp(Integrator(r_o=math.inf, c=C_LOOP), 1, 2.5e-9, 0.128, 3)
    assert trace == pytest.approx([0.128, 0.153, 0.178])


@pytest.mark.parametrize("args", [
    dict(samples=0),
    dict(samples=None),
    dict(samples=2.0),
    dict(n=math.nan),
    dict(i_in=math.nan),
    dict(v0=math.nan),
])
def test_garbled_ramp_refused(args):
    kwargs = dict(n=1, i_in=2.5e-9, v0=0.128, samples=3) | args
    with pytest.raises(ModelError, match=next(iter(args))):
        ramp(Integrator(r_o=math.inf, c=C_LOOP), **kwargs)


@pytest.mark.parametrize("step", range(9))
def test_loop_code_tracks_input(step):
    i_in = step * 2.5e-9
    model = Integrator(r_o=math.inf, c=C_LOOP)
    code, trace = loop(model, 1, i_in, I_DAC, I_DAC * H / C_LOOP / 2)
    assert len(trace) == 257
    assert abs(code - 256 * i_in / I_DAC) <= 1 + 1e-9
    if step == 0:
        assert code == 1


def test_loop_clips_past_full_scale():
    model = Integrator(r_o=math.inf, c=C_LOOP)
    assert loop_code(model, 1, 30e-9, I_DAC, I_DAC * H / C_LOOP / 2) == 256


@pytest.mark.parametrize("v0, threshold, first", [(0.010, 0.0099, 1), (0.010, 0.0101, 0),
                                                  (-0.010, -0.0101, 1), (-0.010, -0.0099, 0)])
def test_loop_threshold_moves_the_decision(v0, threshold, first):
    model = Integrator(r_o=math.inf, c=C_LOOP)
    assert loop_code(model, 1, 0.0, I_DAC, v0, cycles=1, threshold=threshold) == first


def test_loop_threshold_shifts_the_zero_code():
    # V_R half a step above V_TH reads 1 at 0 nA; an offset past half a step reads 0
    model = Integrator(r_o=math.inf, c=C_LOOP)
    half = I_DAC * H / C_LOOP / 2
    assert loop_code(model, 1, 0.0, I_DAC, half, threshold=0.99 * half) == 1
    assert loop_code(model, 1, 0.0, I_DAC, half, threshold=1.01 * half) == 0


def test_loop_threshold_refused_when_not_a_number():
    model = Integrator(r_o=math.inf, c=C_LOOP)
    with pytest.raises(ModelError, match="threshold"):
        loop(model, 1, 1e-9, I_DAC, 0.1, threshold=math.nan)


def good_params():
    return {"r_o": 1.7e9, "c": 1e-12, "h": H}


@pytest.mark.parametrize("name", ["r_o", "c", "h"])
@pytest.mark.parametrize("value", [-1.0, 0.0, math.nan, True])
def test_bad_parameter_refused(name, value):
    params = good_params() | {name: value}
    with pytest.raises(ModelError) as e:
        integrator(params)
    message = str(e.value)
    assert name in message
    assert "\n" not in message


@pytest.mark.parametrize("name", ["r_o", "c"])
def test_missing_parameter_refused(name):
    params = good_params()
    del params[name]
    with pytest.raises(ModelError, match=f"missing parameter {name}$"):
        integrator(params)


def test_h_defaults():
    assert integrator({"r_o": 1.7e9, "c": 1e-12}).h == H


@pytest.mark.parametrize("name, args", [
    ("n", dict(n=0)),
    ("i_in", dict(i_in=-1e-9)),
    ("i_dac", dict(i_dac=0.0)),
    ("i_in", dict(i_in=math.inf)),
    ("v0", dict(v0=math.nan)),
    ("cycles", dict(cycles=0)),
])
def test_bad_loop_input_refused(name, args):
    model = Integrator(r_o=math.inf, c=C_LOOP)
    kwargs = dict(n=1, i_in=1e-9, i_dac=I_DAC, v0=0.128, cycles=256) | args
    with pytest.raises(ModelError, match=name):
        loop(model, **kwargs)


def test_charges_equal_to_i_dac_h_change_nothing():
    model = Integrator(r_o=1.7e9, c=C_LOOP)
    q = I_DAC * H
    charges = {"one_after_one": q, "one_after_zero": q, "zero_after_one": 0.0}
    for i_in in (0.0, 7.5e-9, 12.8e-9, 20e-9):
        plain = loop(model, 1, i_in, I_DAC, 0.128)
        assert loop(model, 1, i_in, I_DAC, 0.128, charges=charges) == (plain[0], pytest.approx(plain[1], abs=1e-12))


@pytest.mark.parametrize("ratio, code", [(1.05, 122), (0.95, 135)])
def test_a_one_after_a_zero_that_takes_more_reads_lower(ratio, code):
    # at half of full scale the decisions alternate, so every 1 follows a 0:
    # 256 x 12.8 / (25.6 x 1.05) = 121.9 and 256 x 12.8 / (25.6 x 0.95) = 134.7
    model = Integrator(r_o=math.inf, c=C_LOOP)
    q = I_DAC * H
    charges = {"one_after_one": q, "one_after_zero": ratio * q, "zero_after_one": 0.0}
    assert abs(loop_code(model, 1, 12.8e-9, I_DAC, q / C_LOOP / 2, charges=charges) - code) <= 1


def test_a_charge_after_a_one_counts_against_the_node():
    # 0.05 of a step taken in the cycle after each 1 acts as more DAC charge: the code falls
    model = Integrator(r_o=math.inf, c=C_LOOP)
    q = I_DAC * H
    plain = loop_code(model, 1, 12.8e-9, I_DAC, q / C_LOOP / 2)
    charges = {"one_after_one": q, "one_after_zero": q, "zero_after_one": 0.05 * q}
    assert loop_code(model, 1, 12.8e-9, I_DAC, q / C_LOOP / 2, charges=charges) < plain


@pytest.mark.parametrize("charges", [{"one_after_one": 1e-13, "one_after_zero": 1e-13},
                                     {"one_after_one": 1e-13, "one_after_zero": 1e-13, "zero_after_one": 0.0, "other": 0.0},
                                     {"one_after_one": math.nan, "one_after_zero": 1e-13, "zero_after_one": 0.0}])
def test_garbled_charges_are_refused(charges):
    with pytest.raises(ModelError):
        loop(Integrator(r_o=math.inf, c=C_LOOP), 1, 1e-9, I_DAC, 0.1, charges=charges)
