import math

import numpy as np

from fogs import linearity, model, sizing

INL_LIMIT_LSB = 0.7
UNITS = np.array([model.WEIGHTS[element] for element in model.ELEMENTS], dtype=float)


def unit_sigma(area_um2, a_vt, a_beta, overdrive=sizing.OVERDRIVE):
    """Relative current deviation of one unit source of gate area area_um2, from the area equation."""
    if area_um2 <= 0:
        raise ValueError("the unit area must be positive")
    return math.sqrt((a_beta ** 2 + 4 * a_vt ** 2 / overdrive ** 2) / area_um2)


def static_inl(elements, currents):
    """Endpoint INL of the 256 settled codes, with the model's own DC equation."""
    drawn = [element._replace(current=current) for element, current in zip(elements, currents)]
    codes = np.arange(256)
    settled = model.settled_difference(linearity.element_states(codes), drawn)
    inl, _ = linearity.inl_dnl(codes, settled, count=256)
    return float(np.max(np.abs(inl)))


def draw_currents(elements, sigma, generator):
    """Element currents with every unit drawn on its own: an element of n units moves by sigma / sqrt(n)."""
    base = np.array([element.current for element in elements])
    return base * (1.0 + generator.standard_normal(base.size) * sigma / np.sqrt(UNITS))


def inl_draws(elements, sigma, draws, seed):
    generator = np.random.default_rng(seed)
    return np.array([static_inl(elements, draw_currents(elements, sigma, generator)) for _ in range(draws)])


def yield_curve(elements, areas_um2, draws, a_vt, a_beta, seed=1):
    """(area, sigma, INL yield, worst INL) for each unit area; the draws of area n use seed + n."""
    curve = []
    for index, area in enumerate(areas_um2):
        sigma = unit_sigma(area, a_vt, a_beta)
        inl = inl_draws(elements, sigma, draws, seed + index)
        curve.append((area, sigma, float(np.mean(inl <= INL_LIMIT_LSB)), float(inl.max())))
    return curve
