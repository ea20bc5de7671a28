"""Bit-fail probability and read access time of ARBOS against VDD.

A cell margin M (read SNM lobe, hold SNM lobe, write current I_W) is taken
as normal. Its mean comes from the nominal block run, and its sigma from the
sensitivity of M to each term of the kit's mismatch model (threshold,
mobility factor, width and length of every device of the cell, and of the
collapse switch where it sets the margin), summed in quadrature,

    sigma_M**2 = sum_k (dM/dp_k * sigma_p_k)**2,
    sigma_p_k = A_k / sqrt(W * L)  for threshold and mobility factor,
    sigma_p_k = A_k                for width and length,

with A_k the kit's coefficient of the device's type. This is the first step
of the method of SRAM Read/Write Margin Enhancements Using FinFETs,
Section IV-A: the margin is linearised once about the nominal cell, and the
tail is that of a normal variable. The method then searches for the most
probable failing point without assuming normal statistics, which this
model does not do, so tails many sigma out are estimates. A cell fails a
read, a write or a hold where the margin of that operation is below zero.
The 256 cells fail independently.

The read access time is the clock-to-SAE delay of the control path plus the
sense amplifier's SAE-to-Q delay. The bit lines must reach their split
within the same window, so the split at SAE is the read current's discharge
of the bit line between the word line's rise and SAE.
"""

import math
from dataclasses import dataclass

import numpy as np

LN10 = math.log(10.0)


@dataclass(frozen=True)
class Normal:
    mean: float
    sigma: float

    def __post_init__(self):
        if not (math.isfinite(self.mean) and math.isfinite(self.sigma)):
            raise ValueError(f"mean {self.mean} and sigma {self.sigma} must be finite")
        if self.sigma < 0:
            raise ValueError(f"sigma {self.sigma} is negative")


# mismatch

def area_sigma(coefficient, width_um, length_um):
    """Sigma of an area-scaled term of one device (threshold, mobility factor), coefficient in unit um."""
    if width_um <= 0 or length_um <= 0:
        raise ValueError(f"device of {width_um} um by {length_um} um")
    return coefficient / math.sqrt(width_um * length_um)


def sensitivity(plus, minus, step):
    """Central difference of a figure for a step of +-step in one term."""
    if step <= 0:
        raise ValueError(f"step {step} is not positive")
    return (plus - minus) / (2.0 * step)


def spread(sensitivities, sigmas):
    """Sigma of a figure: term sensitivities times term sigmas, in quadrature."""
    if set(sensitivities) != set(sigmas):
        missing = sorted(set(sensitivities) ^ set(sigmas))
        raise ValueError(f"sensitivities and sigmas differ in terms {missing}")
    return math.sqrt(sum((sensitivities[d] * sigmas[d]) ** 2 for d in sensitivities))


def correlation(sensitivities_a, sensitivities_b, sigmas):
    """Correlation of two figures that share the same mismatch terms."""
    sigma_a = spread(sensitivities_a, sigmas)
    sigma_b = spread(sensitivities_b, sigmas)
    if sigma_a == 0 or sigma_b == 0:
        return 0.0
    covariance = sum(sensitivities_a[d] * sensitivities_b[d] * sigmas[d] ** 2 for d in sigmas)
    return max(-1.0, min(1.0, covariance / (sigma_a * sigma_b)))


# normal tails, in natural logarithms so that deep tails do not underflow

def ln_normal_cdf(x):
    """ln P(Z < x) for a standard normal Z."""
    if x > -30.0:
        return math.log(0.5 * math.erfc(-x / math.sqrt(2.0)))
    # asymptotic series of the lower tail
    z = -x
    return -0.5 * z * z - math.log(z * math.sqrt(2.0 * math.pi)) + math.log1p(-1 / z**2 + 3 / z**4)


def ln_fail(margin):
    """ln P(margin < 0)."""
    # a margin without spread would read as never failing, which is no result
    if not margin.sigma > 0:
        raise ValueError(f"margin of {margin.mean:.6g} has sigma {margin.sigma}")
    return ln_normal_cdf(-margin.mean / margin.sigma)


def ln_union(ln_probabilities):
    """ln P(any of independent events), from the ln of each."""
    ln_probabilities = [p for p in ln_probabilities if p > -math.inf]
    if not ln_probabilities:
        return -math.inf
    if max(ln_probabilities) < math.log(1e-12):
        # rare events: the union is their sum
        top = max(ln_probabilities)
        return top + math.log(sum(math.exp(p - top) for p in ln_probabilities))
    survive = sum(math.log1p(-math.exp(p)) if p < 0 else -math.inf for p in ln_probabilities)
    return math.log(-math.expm1(survive)) if survive > -math.inf else 0.0


def ln_array_fail(ln_cell, bits):
    """ln P(at least one of bits independent cells fails)."""
    if bits < 1:
        raise ValueError(f"{bits} bits")
    return ln_union([ln_cell] * bits)


def log10(ln_probability):
    return ln_probability / LN10


# the smaller of two correlated normal margins (Clark's moments of a maximum)

def _phi(x):
    return math.exp(-0.5 * x * x) / math.sqrt(2.0 * math.pi)


def _cdf(x):
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def smaller(a, b, rho):
    """Mean and sigma of min(a, b) for normals a and b of correlation rho."""
    spread_ab = math.sqrt(max(a.sigma**2 + b.sigma**2 - 2.0 * rho * a.sigma * b.sigma, 0.0))
    if spread_ab == 0:
        return a if a.mean <= b.mean else b
    alpha = (b.mean - a.mean) / spread_ab
    first = a.mean * _cdf(alpha) + b.mean * _cdf(-alpha) - spread_ab * _phi(alpha)
    second = ((a.mean**2 + a.sigma**2) * _cdf(alpha) + (b.mean**2 + b.sigma**2) * _cdf(-alpha)
              - (a.mean + b.mean) * spread_ab * _phi(alpha))
    return Normal(first, math.sqrt(max(second - first**2, 0.0)))


def ln_either_fails(a, b):
    """ln P(min(a, b) < 0), taking a and b as independent.

    The two eyes of a butterfly, or the two write directions, move in
    opposite ways with each device, so they are negatively correlated and
    the joint tail is smaller than the product: the union is then their sum
    to well within the model's accuracy.
    """
    return ln_union([ln_fail(a), ln_fail(b)])


# the read path against VDD

@dataclass(frozen=True)
class AlphaPowerFit:
    """A read-path figure against VDD in the alpha-power form of a MOS stage,

        delay = k * VDD / (VDD - V_T)**alpha      (shape "delay")
        rate  = k * (VDD - V_T)**alpha            (shape "rate", a current over a capacitance)

    fitted through the block runs by least squares in the logarithm, for
    k and alpha at each V_T of a 0.1 mV grid below the lowest supply.
    """
    shape: str
    k: float
    v_t: float
    alpha: float

    @classmethod
    def through(cls, vdd, values, shape="delay"):
        if shape not in ("delay", "rate"):
            raise ValueError(f"shape {shape!r} is neither delay nor rate")
        vdd = np.asarray(vdd, dtype=float)
        values = np.asarray(values, dtype=float)
        if vdd.ndim != 1 or vdd.shape != values.shape:
            raise ValueError("supplies and figures differ in shape")
        if vdd.size < 3 or np.unique(vdd).size < 3:
            raise ValueError(f"{np.unique(vdd).size} distinct supplies, at least 3 needed")
        if not (np.all(np.isfinite(vdd)) and np.all(np.isfinite(values))):
            raise ValueError("supplies or figures that are not finite")
        if np.any(vdd <= 0) or np.any(values <= 0):
            raise ValueError("a supply or a figure that is not positive")

        sign = -1.0 if shape == "delay" else 1.0
        target = np.log(values / vdd) if shape == "delay" else np.log(values)
        best = None
        for v_t in np.arange(0.0, vdd.min() - 0.01, 1e-4):
            design = np.column_stack([np.ones_like(vdd), sign * np.log(vdd - v_t)])
            solution = np.linalg.lstsq(design, target, rcond=None)[0]
            error = float(np.sum((design @ solution - target) ** 2))
            if best is None or error < best[0]:
                best = (error, v_t, solution)
        _, v_t, (log_k, alpha) = best
        return cls(shape, float(math.exp(log_k)), float(v_t), float(alpha))

    def __call__(self, vdd):
        if vdd <= self.v_t:
            raise ValueError(f"{vdd} V is not above the fitted threshold {self.v_t:.3f} V")
        if self.shape == "delay":
            return self.k * vdd / (vdd - self.v_t) ** self.alpha
        return self.k * (vdd - self.v_t) ** self.alpha


def access_time(clock_to_sae, sae_to_q, vdd):
    return clock_to_sae(vdd) + sae_to_q(vdd)


def split_at_sae(discharge_rate, wl_to_sae, vdd):
    """Bit-line split in V at SAE: read current over bit-line capacitance, times the window,
    and never more than the supply."""
    return min(discharge_rate(vdd) * wl_to_sae(vdd), vdd)


def access_error_pct(model, simulated):
    if not (math.isfinite(simulated) and simulated > 0):
        raise ValueError(f"simulated access time {simulated} is not a positive number")
    return 100.0 * abs(model - simulated) / simulated
