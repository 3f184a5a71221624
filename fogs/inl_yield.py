import math

import numpy as np

from fogs import linearity, model, sizing

INL_LIMIT_LSB = 0.7
DNL_LIMIT_LSB = 0.5
UNITS = np.array([model.WEIGHTS[element] for element in model.ELEMENTS], dtype=float)


def unit_sigma(area_um2, a_vt, a_beta, overdrive=sizing.OVERDRIVE):
    """Relative current deviation of one unit source of gate area area_um2, from the area equation."""
    if area_um2 <= 0:
        raise ValueError("the unit area must be positive")
    return math.sqrt((a_beta ** 2 + 4 * a_vt ** 2 / overdrive ** 2) / area_um2)


def static_figures(elements, currents):
    """Endpoint INL and DNL of the 256 settled codes for each column of currents, with the model's own DC equation.

    currents holds one current per element, or one column of them per draw.
    """
    currents = np.asarray(currents, dtype=float)
    single = currents.ndim == 1
    currents = currents.reshape(len(elements), -1)
    conductance = np.array([element.conductance for element in elements])
    states = linearity.element_states(np.arange(256))
    on = states @ conductance
    source = states @ currents
    settled = (source / (1.0 + model.LOAD_OHMS * on)[:, None]
               - (currents.sum(axis=0) - source) / (1.0 + model.LOAD_OHMS * (conductance.sum() - on))[:, None])
    lsb = (settled[-1] - settled[0]) / 255
    line = settled[0] + np.arange(256)[:, None] * lsb
    inl = np.max(np.abs(settled - line), axis=0) / lsb
    dnl = np.max(np.abs(np.diff(settled, axis=0) - lsb), axis=0) / lsb
    return (float(inl[0]), float(dnl[0])) if single else (inl, dnl)


def static_inl(elements, currents):
    return static_figures(elements, currents)[0]


def draw_currents(elements, sigma, generator):
    """Element currents with every unit drawn on its own: an element of n units moves by sigma / sqrt(n)."""
    base = np.array([element.current for element in elements])
    return base * (1.0 + generator.standard_normal(base.size) * sigma / np.sqrt(UNITS))


def figure_draws(elements, sigma, draws, seed):
    """INL and DNL of draws sets of element currents, in the order draw_currents gives them."""
    generator = np.random.default_rng(seed)
    currents = np.array([draw_currents(elements, sigma, generator) for _ in range(draws)]).T
    return static_figures(elements, currents)


def inl_draws(elements, sigma, draws, seed):
    return figure_draws(elements, sigma, draws, seed)[0]


def yield_curve(elements, areas_um2, draws, a_vt, a_beta, seed=1):
    """(area, sigma, INL yield, DNL yield, joint yield, worst INL, worst DNL) for each unit area.

    The draws of area n use seed + n, and the joint yield counts the draws that meet both limits.
    """
    curve = []
    for index, area in enumerate(areas_um2):
        sigma = unit_sigma(area, a_vt, a_beta)
        inl, dnl = figure_draws(elements, sigma, draws, seed + index)
        inl_good, dnl_good = inl <= INL_LIMIT_LSB, dnl <= DNL_LIMIT_LSB
        curve.append((area, sigma, float(np.mean(inl_good)), float(np.mean(dnl_good)),
                      float(np.mean(inl_good & dnl_good)), float(inl.max()), float(dnl.max())))
    return curve


def area_for_joint_yield(elements, target, draws, a_vt, a_beta, seed, low_um2=0.01, high_um2=100.0, steps=24):
    """Smallest unit area whose draws meet both limits in at least the target share, by bisection in log area.

    Every trial scales one fixed set of normal draws, so the share falls monotonically with the
    deviation and the bisection converges on one answer.
    """
    normal = np.random.default_rng(seed).standard_normal((len(elements), draws)) / np.sqrt(UNITS)[:, None]
    base = np.array([element.current for element in elements])[:, None]

    def share(area):
        inl, dnl = static_figures(elements, base * (1.0 + normal * unit_sigma(area, a_vt, a_beta)))
        return float(np.mean((inl <= INL_LIMIT_LSB) & (dnl <= DNL_LIMIT_LSB)))

    if share(high_um2) < target:
        raise ValueError(f"even {high_um2:g} um2 gives less than {100 * target:g} % joint yield")
    if share(low_um2) >= target:
        return low_um2
    for _ in range(steps):
        middle = math.sqrt(low_um2 * high_um2)
        if share(middle) >= target:
            high_um2 = middle
        else:
            low_um2 = middle
    return high_um2
