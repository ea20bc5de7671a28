import math

import pytest

from model import arbos_model as m


def test_tail_of_a_normal_margin():
    # P(Z < -3) for a standard normal
    assert math.exp(m.ln_fail(m.Normal(3e-3, 1e-3))) == pytest.approx(1.3498980316301e-3, rel=1e-12)
    assert math.exp(m.ln_fail(m.Normal(-3.0, 1.0))) == pytest.approx(1 - 1.3498980316301e-3, rel=1e-12)


def test_deep_tail_does_not_underflow():
    # ln P(Z < -40), where erfc underflows to zero
    assert m.ln_fail(m.Normal(40.0, 1.0)) == pytest.approx(-804.6084420137538, rel=1e-9)
    # both sides of the switch to the series agree
    assert m.ln_normal_cdf(-30 + 1e-9) == pytest.approx(m.ln_normal_cdf(-30 - 1e-9), rel=1e-9)


@pytest.mark.parametrize("mean", [0.1, -0.1])
def test_margin_without_spread_is_refused(mean):
    with pytest.raises(ValueError, match="sigma"):
        m.ln_fail(m.Normal(mean, 0.0))


def test_bad_normal():
    with pytest.raises(ValueError):
        m.Normal(0.1, -1e-3)
    with pytest.raises(ValueError):
        m.Normal(float("nan"), 1e-3)


def test_area_scaled_sigma_of_a_device():
    # 3.9 mV um over sqrt(0.4 um x 0.13 um)
    assert m.area_sigma(3.9e-3, 0.4, 0.13) == pytest.approx(0.0171026314, rel=1e-8)
    assert m.area_sigma(3.9e-3, 0.13, 0.4) == pytest.approx(m.area_sigma(3.9e-3, 0.4, 0.13))
    with pytest.raises(ValueError):
        m.area_sigma(3.9e-3, 0.0, 0.13)


def test_spread_in_quadrature():
    sensitivities = {"pd_q": 3.0, "pg_q": -4.0}
    sigmas = {"pd_q": 0.01, "pg_q": 0.01}
    assert m.spread(sensitivities, sigmas) == pytest.approx(0.05)
    with pytest.raises(ValueError, match="pg_q"):
        m.spread(sensitivities, {"pd_q": 0.01})


def test_correlation_of_opposite_eyes():
    sigmas = {"a": 0.01, "b": 0.02}
    assert m.correlation({"a": 1.0, "b": 0.0}, {"a": -2.0, "b": 0.0}, sigmas) == pytest.approx(-1.0)
    assert m.correlation({"a": 1.0, "b": 0.0}, {"a": 0.0, "b": 1.0}, sigmas) == pytest.approx(0.0)


def test_sensitivity_central_difference():
    assert m.sensitivity(0.21, 0.19, 0.01) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        m.sensitivity(0.21, 0.19, 0.0)


def test_smaller_of_two_independent_normals():
    # E[min] = -1/sqrt(pi) and Var[min] = 1 - 1/pi for two independent standard normals
    result = m.smaller(m.Normal(0.0, 1.0), m.Normal(0.0, 1.0), 0.0)
    assert result.mean == pytest.approx(-1 / math.sqrt(math.pi))
    assert result.sigma == pytest.approx(math.sqrt(1 - 1 / math.pi))


@pytest.mark.parametrize("rho", [-0.5, 0.0, 0.7])
def test_smaller_in_both_orders(rho):
    a, b = m.Normal(0.20, 0.015), m.Normal(0.18, 0.020)
    first, second = m.smaller(a, b, rho), m.smaller(b, a, rho)
    assert first.mean == pytest.approx(second.mean)
    assert first.sigma == pytest.approx(second.sigma)


def test_smaller_of_far_apart_normals_is_the_lower_one():
    result = m.smaller(m.Normal(0.10, 0.01), m.Normal(0.50, 0.01), 0.0)
    assert result.mean == pytest.approx(0.10)
    assert result.sigma == pytest.approx(0.01)


def test_either_fails_in_both_orders():
    a, b = m.Normal(3.0, 1.0), m.Normal(2.0, 1.0)
    expected = 1 - (1 - 1.3498980316301e-3) * (1 - 2.2750131948179e-2)
    assert math.exp(m.ln_either_fails(a, b)) == pytest.approx(expected, rel=1e-9)
    assert m.ln_either_fails(b, a) == pytest.approx(m.ln_either_fails(a, b))


def test_union_of_events():
    assert math.exp(m.ln_union([math.log(0.1), math.log(0.1)])) == pytest.approx(0.19)
    assert math.exp(m.ln_union([math.log(1e-20), math.log(3e-20)])) == pytest.approx(4e-20)
    assert m.ln_union([-math.inf, -math.inf]) == -math.inf
    assert m.ln_union([0.0, math.log(0.5)]) == 0.0


def test_array_of_cells():
    assert math.exp(m.ln_array_fail(math.log(1e-20), 256)) == pytest.approx(2.56e-18)
    assert math.exp(m.ln_array_fail(math.log(0.5), 2)) == pytest.approx(0.75)
    assert m.ln_array_fail(-math.inf, 256) == -math.inf
    with pytest.raises(ValueError):
        m.ln_array_fail(math.log(0.5), 0)


VDD = [0.85, 0.95, 1.08, 1.2, 1.32]


def test_alpha_power_delay_recovered():
    delay = [2e-10 * v / (v - 0.45) ** 1.7 for v in VDD]
    fit = m.AlphaPowerFit.through(VDD, delay)
    assert fit.v_t == pytest.approx(0.45, abs=1e-4)
    assert fit.alpha == pytest.approx(1.7, rel=1e-3)
    for v in (0.85, 1.0, 1.2, 1.32):
        assert fit(v) == pytest.approx(2e-10 * v / (v - 0.45) ** 1.7, rel=1e-4)


def test_linear_rate_against_vdd():
    # a discharge rate linear in VDD is the rate form with alpha 1
    rate = [2e9 * (v - 0.4) for v in VDD]
    fit = m.AlphaPowerFit.through(VDD, rate, shape="rate")
    assert fit.alpha == pytest.approx(1.0, rel=1e-3)
    assert fit.v_t == pytest.approx(0.4, abs=1e-4)
    for v in (0.9, 1.1, 1.3):
        assert fit(v) == pytest.approx(2e9 * (v - 0.4), rel=1e-4)


def test_fit_in_any_order_of_supplies():
    delay = [2e-10 * v / (v - 0.45) ** 1.7 for v in VDD]
    forward = m.AlphaPowerFit.through(VDD, delay)
    backward = m.AlphaPowerFit.through(VDD[::-1], delay[::-1])
    assert backward(1.1) == pytest.approx(forward(1.1))


def test_fit_refuses_a_supply_below_its_threshold():
    fit = m.AlphaPowerFit.through(VDD, [2e-10 * v / (v - 0.45) ** 1.7 for v in VDD])
    with pytest.raises(ValueError):
        fit(0.4)


@pytest.mark.parametrize("vdd, values", [
    ([1.0, 1.2], [1e-9, 2e-9]),
    ([1.0, 1.0, 1.2], [1e-9, 1e-9, 2e-9]),
    ([1.0, 1.1, 1.2], [1e-9, float("nan"), 2e-9]),
    ([1.0, 1.1, 1.2], [1e-9, -1e-9, 2e-9]),
    ([1.0, 1.1, 1.2], [1e-9, 2e-9]),
])
def test_fit_refuses_bad_runs(vdd, values):
    with pytest.raises(ValueError):
        m.AlphaPowerFit.through(vdd, values)


def test_fit_shape_must_be_known():
    with pytest.raises(ValueError):
        m.AlphaPowerFit.through(VDD, [1e-9] * 5, shape="slew")


def test_access_time_and_error():
    clock_to_sae = m.AlphaPowerFit("delay", 1e-9, 0.0, 1.0)
    sae_to_q = m.AlphaPowerFit("delay", 0.5e-9, 0.0, 1.0)
    assert m.access_time(clock_to_sae, sae_to_q, 1.0) == pytest.approx(1.5e-9)
    assert m.access_error_pct(2.2e-9, 2e-9) == pytest.approx(10.0)
    assert m.access_error_pct(1.8e-9, 2e-9) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        m.access_error_pct(2e-9, float("nan"))
    with pytest.raises(ValueError):
        m.access_error_pct(2e-9, 0.0)


def test_split_at_sae():
    rate = m.AlphaPowerFit("rate", 1e9, 0.0, 0.0)
    window = m.AlphaPowerFit("delay", 0.5e-9, 0.0, 1.0)
    assert m.split_at_sae(rate, window, 1.0) == pytest.approx(0.5)
    assert m.split_at_sae(m.AlphaPowerFit("rate", 4e9, 0.0, 0.0), window, 1.0) == pytest.approx(1.0)
