import math

import numpy as np
import pytest
from scipy import integrate, interpolate, special, stats

NODES = [-2.8570, -1.3556, 0.0, 1.3556, 2.8570]
MASK = 0xFFFFFFFF


# CURVES

# The quartic through the five nodes, and beyond each outer node the
# quadratic through that side's three nodes
def reference_curve(values, z):
    if z < NODES[0]:
        return np.polyval(np.polyfit(NODES[:3], values[:3], 2), z)
    if z > NODES[-1]:
        return np.polyval(np.polyfit(NODES[2:], values[2:], 2), z)
    return np.polyval(np.polyfit(NODES, values, 4), z)


CURVES = {
    "cubic": [z + 0.1 * z**3 for z in NODES],
    "kinked": [-0.41, -0.12, 0.0, 0.19, 0.93],
}


@pytest.mark.parametrize("name", sorted(CURVES))
def test_curve(tcl, name):
    values = CURVES[name]
    points = [-4.5, -2.9, -2.0, 0.3, 1.9, 2.857, 3.7]
    command = (
        f"set curve [::abmis::model::curve {tcl.list(NODES)} {tcl.list(values)}]\n"
        f"lmap z {tcl.list(points)} {{::abmis::model::evaluate $curve $z}}"
    )
    expected = [reference_curve(values, z) for z in points]
    assert tcl(command) == pytest.approx(expected, rel=1e-9, abs=1e-12)


# EQUIVALENT SHIFT

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("shifts", [[0.012, -0.031, 0.027, 0.004], [0.004, 0.027, -0.031, 0.012], [0.3, -0.3]])
def test_equivalent_shift(tcl, shifts, sign):
    n_ut = 0.040
    scale = sign * n_ut
    expected = -scale * (special.logsumexp([-shift / scale for shift in shifts]) - math.log(len(shifts)))
    (shift,) = tcl(f"::abmis::model::equivalent_shift {tcl.list(shifts)} {sign} {n_ut}")
    assert shift == pytest.approx(expected, rel=1e-12)


# SIGMA TABLE INTERPOLATION

SLEWS = [1e-10, 3e-10, 9e-10, 2.7e-9]
LOADS = [1e-15, 3e-15, 1e-14, 4e-14]
TABLE = [[1.0, 2.0, 4.0, 7.0], [1.5, 2.9, 5.1, 8.8], [2.4, 4.1, 6.9, 11.6], [4.0, 6.3, 9.8, 15.9]]


@pytest.mark.parametrize("slew, load", [(1.8e-9, 2.5e-14), (2e-10, 6e-15), (9e-10, 2e-15), (2.7e-9, 4e-14), (1e-10, 1e-15)])
def test_interpolate(tcl, slew, load):
    grid = interpolate.RegularGridInterpolator((SLEWS, LOADS), np.array(TABLE), method="linear")
    rows = "{" + " ".join(tcl.list(row) for row in TABLE) + "}"
    (value,) = tcl(f"::abmis::model::interpolate {tcl.list(SLEWS)} {tcl.list(LOADS)} {rows} {slew} {load}")
    assert value == pytest.approx(grid([[slew, load]])[0], rel=1e-12)


# RANDOM STREAM

# xoshiro128** and splitmix64 as published, with the Box-Muller transform
# on 32-bit uniforms
def splitmix(seed, index):
    x = (seed << 32) | index
    state = []
    for _ in range(4):
        x = (x + 0x9E3779B97F4A7C15) & 0xFFFFFFFFFFFFFFFF
        z = ((x ^ (x >> 30)) * 0xBF58476D1CE4E5B9) & 0xFFFFFFFFFFFFFFFF
        z = ((z ^ (z >> 27)) * 0x94D049BB133111EB) & 0xFFFFFFFFFFFFFFFF
        state.append((z ^ (z >> 31)) & MASK)
    return state


def rotate(x, k):
    return ((x << k) | (x >> (32 - k))) & MASK


def xoshiro(state):
    result = (rotate((state[1] * 5) & MASK, 7) * 9) & MASK
    t = (state[1] << 9) & MASK
    state[2] ^= state[0]
    state[3] ^= state[1]
    state[1] ^= state[2]
    state[0] ^= state[3]
    state[2] ^= t
    state[3] = rotate(state[3], 11)
    return result


def reference_normals(seed, index, count):
    state = splitmix(seed, index)
    values = []
    while len(values) < count:
        first = xoshiro(state)
        second = xoshiro(state)
        radius = math.sqrt(-2.0 * math.log((first + 0.5) / 2**32))
        angle = 2.0 * math.pi * second / 2**32
        values += [radius * math.cos(angle), radius * math.sin(angle)]
    return values[:count]


def test_normals_reference(tcl):
    command = "set state [::abmis::model::stream 9000 3]\n::abmis::model::normals state 11"
    assert tcl(command) == pytest.approx(reference_normals(9000, 3, 11), rel=1e-12, abs=1e-12)


# 20000 draws of a correct generator pass the Kolmogorov-Smirnov test at
# 0.1% in all but one seed in a thousand.
@pytest.mark.parametrize("seed", [1, 9000])
def test_normals_distribution(tcl, seed):
    command = f"set state [::abmis::model::stream {seed} 0]\n::abmis::model::normals state 20000"
    draws = tcl(command)
    assert stats.kstest(draws, "norm").pvalue > 1e-3
    assert np.mean(draws) == pytest.approx(0.0, abs=5 / math.sqrt(20000))


# SAMPLED MOMENTS

# The sampled E[exp(k f)] of a convex curve below the skewness limit
# against the integral, within five standard errors of 200000 draws
@pytest.mark.parametrize("k", [1, 2, 3])
def test_sampled_moments(tcl, k):
    a, c = 0.35, 0.05
    values = [a * z + c * z * z for z in NODES]
    command = (
        "set group {name single members {X0} sigma 0.03}\n"
        "set distribution [dict get [::abmis::model::sample $group {prediction 0.03} 200000 4 0] prediction]\n"
        f"set curve [::abmis::model::curve {tcl.list(NODES)} {tcl.list(values)}]\n"
        "dict get [::abmis::model::group_moments $curve $distribution 0] exp"
    )
    sampled = tcl(command)[k - 1]

    def moment(power):
        density = integrate.quad(lambda z: math.exp(power * (a * z + c * z * z) - 0.5 * z * z), -np.inf, np.inf)[0]
        return density / math.sqrt(2.0 * math.pi)

    expected = moment(k)
    error = math.sqrt((moment(2 * k) - expected**2) / 200000)
    assert abs(sampled - expected) < 5 * error


# CONTROL VARIATE

@pytest.mark.parametrize("order", [1, -1])
def test_control_variate(tcl, order):
    generator = np.random.default_rng(15)
    predicted = np.exp(0.3 * generator.standard_normal(200))[::order]
    measured = predicted * np.exp(0.01 * generator.standard_normal(200))
    population = 0.31
    command = (
        f"set cv [::abmis::sigma::control_variate {tcl.list(measured)} {tcl.list(predicted)} {population}]\n"
        "list [dict get $cv s_mc] [dict get $cv s_draws] [dict get $cv sigma_mc] [dict get $cv correlation]"
    )
    s_mc = measured.std(ddof=1)
    s_draws = predicted.std(ddof=1)
    expected = [s_mc, s_draws, s_mc * population / s_draws, stats.pearsonr(measured, predicted).statistic]
    assert tcl(command) == pytest.approx(expected, rel=1e-9)
