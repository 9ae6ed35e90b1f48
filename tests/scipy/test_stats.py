import numpy as np
import pytest
from scipy import optimize, stats

PROBABILITIES = [0.0005, 0.025, 0.16, 0.5, 0.84, 0.975, 0.9995]

# The bisection stops at 1e-10 of x and tcllib's ln_Gamma is good to a few
# parts in 1e10, so quantiles agree with scipy to 1e-8.
QUANTILE = 1e-8


# QUANTILES

@pytest.mark.parametrize("df", [1, 2, 199, 399, 999])
@pytest.mark.parametrize("probability", PROBABILITIES)
def test_chisquare_quantile(tcl, probability, df):
    (quantile,) = tcl(f"::abmis::stats::chisquare_quantile {probability} {df}")
    assert quantile == pytest.approx(stats.chi2.ppf(probability, df), rel=QUANTILE)


# tcllib takes chi-squared from the Wilson-Hilferty approximation above 2000
# degrees of freedom, which holds the 2.5% and 97.5% points to 1e-6.
@pytest.mark.parametrize("probability", [0.025, 0.975])
def test_chisquare_quantile_approximated(tcl, probability):
    (quantile,) = tcl(f"::abmis::stats::chisquare_quantile {probability} 4999")
    assert quantile == pytest.approx(stats.chi2.ppf(probability, 4999), rel=1e-6)


@pytest.mark.parametrize("df1, df2", [(1, 1), (2, 399), (199, 399), (399, 199), (999, 2), (999, 999), (999, 3999), (199, 3999)])
@pytest.mark.parametrize("probability", PROBABILITIES)
def test_f_quantile(tcl, probability, df1, df2):
    (quantile,) = tcl(f"::abmis::stats::f_quantile {probability} {df1} {df2}")
    assert quantile == pytest.approx(stats.f.ppf(probability, df1, df2), rel=QUANTILE)


# INTERVALS

def sampling(n, level):
    df = n - 1
    return np.sqrt(stats.chi2.ppf([(1 - level) / 2, (1 + level) / 2], df) / df)


# 31 and 121 samples lie just past the 30 and 120 degrees of freedom at
# which printed tables stop.
@pytest.mark.parametrize("n", [31, 121, 200])
@pytest.mark.parametrize("level", [0.68, 0.95])
def test_sigma_interval(tcl, n, level):
    s = 1.7e-3
    df = n - 1
    expected = s * np.sqrt(df / stats.chi2.ppf([(1 + level) / 2, (1 - level) / 2], df))
    assert tcl(f"::abmis::stats::sigma_interval {s} {n} {level}") == pytest.approx(expected, rel=QUANTILE)


@pytest.mark.parametrize("n", [31, 121, 200])
@pytest.mark.parametrize("level", [0.68, 0.95])
def test_sampling_interval(tcl, n, level):
    assert tcl(f"::abmis::stats::sampling_interval {n} {level}") == pytest.approx(sampling(n, level), rel=QUANTILE)


def test_intervals_differ(tcl):
    parent = tcl("::abmis::stats::sigma_interval 1.0 200 0.95")
    ratio = tcl("::abmis::stats::sampling_interval 200 0.95")
    assert abs(parent[0] - ratio[0]) > 1e-3
    assert abs(parent[1] - ratio[1]) > 1e-3


@pytest.mark.parametrize("n, level", [(193, 0.95), (200, 0.95), (400, 0.95), (1000, 0.99)])
def test_gate_bound(tcl, n, level):
    low, high = sampling(n, level)
    (bound,) = tcl(f"::abmis::stats::gate_bound {n} {level}")
    assert bound == pytest.approx(max(1 - low, high - 1), rel=QUANTILE)


@pytest.mark.parametrize("n", [31, 192])
def test_gate_bound_above(tcl, n):
    low, high = sampling(n, 0.95)
    assert max(1 - low, high - 1) > 0.10
    with pytest.raises(tcl.Error, match=rf"gate_bound: {n} samples leave a sampling bound of"):
        tcl(f"::abmis::stats::gate_bound {n}")


# Method A's study and cell runs against the truth bench's study and cell
# sizes, and each count against the other kind's
COUNTS = [(200, 400), (1000, 4000), (200, 4000), (1000, 400)]


@pytest.mark.parametrize("pairs, devices", COUNTS)
def test_ratio_interval_f(tcl, pairs, devices):
    expected = np.sqrt(stats.f.ppf([0.0005, 0.9995], pairs - 1, devices - 1))
    assert tcl(f"::abmis::stats::ratio_interval {pairs} {devices}") == pytest.approx(expected, rel=QUANTILE)


def test_ratio_interval_counts_differ(tcl):
    small = tcl("::abmis::stats::ratio_interval 200 400")
    large = tcl("::abmis::stats::ratio_interval 1000 4000")
    expected_small = np.sqrt(stats.f.ppf([0.0005, 0.9995], 199, 399))
    expected_large = np.sqrt(stats.f.ppf([0.0005, 0.9995], 999, 3999))
    assert small[0] < large[0] and small[1] > large[1]
    assert np.array(large) / np.array(small) == pytest.approx(expected_large / expected_small, rel=QUANTILE)


# A 0.05% quantile read from 200,000 draws has a standard error near 0.2%,
# so 1% is five of them.
def test_ratio_interval_simulated(tcl):
    generator = np.random.default_rng(20240)
    ratios = []
    for _ in range(10):
        first = generator.standard_normal((20000, 200)).std(axis=1, ddof=1)
        second = generator.standard_normal((20000, 400)).std(axis=1, ddof=1)
        ratios.append(first / second)
    expected = np.quantile(np.concatenate(ratios), [0.0005, 0.9995])
    assert tcl("::abmis::stats::ratio_interval 200 400") == pytest.approx(expected, rel=1e-2)


# LOW-PASS FIT

SIGMA0 = 2.0e-3
CORNER = 3.0e-8
CURRENTS = np.logspace(-10, -5, 26)


def lowpass_model(currents, log_sigma0, log_corner):
    return log_sigma0 - 0.5 * np.log1p(currents / np.exp(log_corner))


def fit_pair(tcl, currents, sigmas):
    command = (
        f"set fit [::abmis::stats::lowpass_fit {tcl.list(currents)} {tcl.list(sigmas)}]\n"
        "list [dict get $fit sigma0] [dict get $fit corner] [dict get $fit rss] [dict get $fit at_edge]"
    )
    return tcl(command)


# Noise of 3% at every point, and noise that grows from 1% at the largest
# current to 10% at the smallest
NOISE = {
    "even": np.full(CURRENTS.size, 0.03),
    "uneven": np.geomspace(0.10, 0.01, CURRENTS.size),
}


@pytest.mark.parametrize("noise", sorted(NOISE))
def test_lowpass_fit(tcl, noise):
    generator = np.random.default_rng(7)
    sigmas = SIGMA0 / np.sqrt(1 + CURRENTS / CORNER) * np.exp(NOISE[noise] * generator.standard_normal(CURRENTS.size))
    (log_sigma0, log_corner), _ = optimize.curve_fit(
        lowpass_model, CURRENTS, np.log(sigmas), p0=[np.log(1e-3), np.log(1e-7)]
    )
    residuals = np.log(sigmas) - lowpass_model(CURRENTS, log_sigma0, log_corner)

    sigma0, corner, rss, at_edge = fit_pair(tcl, CURRENTS, sigmas)
    assert corner == pytest.approx(np.exp(log_corner), rel=1e-2)
    assert sigma0 == pytest.approx(np.exp(log_sigma0), rel=1e-3)
    assert rss == pytest.approx(np.sum(residuals**2), rel=1e-6)
    assert at_edge == 0

    falling = fit_pair(tcl, CURRENTS[::-1], sigmas[::-1])
    assert falling == pytest.approx([sigma0, corner, rss, at_edge], rel=1e-6)


def test_lowpass_fit_flat(tcl):
    sigmas = np.full(CURRENTS.size, SIGMA0)
    sigma0, corner, _, at_edge = fit_pair(tcl, CURRENTS, sigmas)
    assert at_edge == 1
    assert corner == pytest.approx(100 * CURRENTS.max(), rel=1e-12)


# STRAIGHT LINE

def test_slope_fit(tcl):
    generator = np.random.default_rng(11)
    areas = np.log(np.geomspace(0.1e-12, 20e-12, 9))
    sigmas = -0.5 * areas - 20.0 + 0.05 * generator.standard_normal(areas.size)
    reference = stats.linregress(areas, sigmas)

    command = (
        f"set fit [::abmis::stats::slope_fit {tcl.list(areas)} {tcl.list(sigmas)}]\n"
        "concat [dict get $fit slope] [dict get $fit intercept] [dict get $fit slope_error] [dict get $fit residuals]"
    )
    slope, intercept, slope_error, *residuals = tcl(command)
    assert slope == pytest.approx(reference.slope, rel=1e-9)
    assert intercept == pytest.approx(reference.intercept, rel=1e-9)
    assert slope_error == pytest.approx(reference.stderr, rel=1e-9)
    assert residuals == pytest.approx(sigmas - reference.intercept - reference.slope * areas, abs=1e-12)


# SWEEPS

def test_log_derivative(tcl):
    voltages = np.linspace(0.05, 0.60, 56)
    currents = 1e-12 * np.exp(voltages / 0.035) / (1 + 40 * voltages**2)
    expected = np.gradient(np.log(currents), voltages, edge_order=2)
    command = f"::abmis::stats::log_derivative {tcl.list(voltages)} {tcl.list(currents)}"
    assert tcl(command) == pytest.approx(expected, rel=1e-9)


# SAMPLE SIGMA, JACKKNIFE AND INTERPOLATION

def test_sigma(tcl):
    generator = np.random.default_rng(3)
    thresholds = 0.45 + 2e-3 * generator.standard_normal(200)
    expected = np.std(thresholds, ddof=1)
    assert tcl(f"::abmis::stats::sigma {tcl.list(thresholds)}") == pytest.approx([expected], rel=1e-12)
    assert tcl(f"::abmis::stats::sigma {tcl.list(thresholds[::-1])}") == pytest.approx([expected], rel=1e-12)


# Left-out means of single values give the standard error of the mean.
def test_jackknife(tcl):
    generator = np.random.default_rng(5)
    values = generator.standard_normal(40)
    left_out = (values.sum() - values) / (values.size - 1)
    command = f"::abmis::stats::jackknife {tcl.list(left_out)} {tcl.number(values.mean())}"
    assert tcl(command) == pytest.approx([stats.sem(values)], rel=1e-10)


@pytest.mark.parametrize("current", [2.5e-9, 4.4e-7])
def test_log_interpolate(tcl, current):
    axis = np.geomspace(1e-9, 1e-6, 7)
    readings = np.array([3.1, 2.8, 2.2, 1.9, 1.7, 1.6, 1.55])
    expected = np.interp(np.log(current), np.log(axis), readings)
    command = f"::abmis::stats::log_interpolate {tcl.list(axis)} {tcl.list(readings)} {tcl.number(current)}"
    assert tcl(command) == pytest.approx([expected], rel=1e-12)


# GARBLED INPUT

GARBLED = [
    "::abmis::stats::sigma {1.0 two 3.0}",
    "::abmis::stats::sigma {1.0 NaN 3.0}",
    "::abmis::stats::sigma {}",
    "::abmis::stats::chisquare_quantile half 10",
    "::abmis::stats::f_quantile 0.5 10 {}",
    "::abmis::stats::sampling_interval NaN",
    "::abmis::stats::slope_fit {1 2 x} {1 2 3}",
    "::abmis::stats::slope_fit {} {}",
    "::abmis::stats::lowpass_fit {1e-9 1e-8 1e-7} {1 nan 1}",
    "::abmis::stats::log_derivative {0 0.1 0.2} {}",
    "::abmis::stats::log_derivative {0 0.1 0.2} {1 Inf 2}",
    "::abmis::stats::jackknife {1 two} 1",
    "::abmis::stats::log_interpolate {1e-9 1e-8} {1 2} one",
]


@pytest.mark.parametrize("command", GARBLED)
def test_garbled(tcl, command):
    with pytest.raises(tcl.Error, match=r"^abmis: "):
        tcl(command)


# STUDENT T

@pytest.mark.parametrize("df", [1, 9, 199, 999])
@pytest.mark.parametrize("probability", [0.84, 0.975, 0.9995])
def test_t_quantile(tcl, probability, df):
    (quantile,) = tcl(f"::abmis::stats::t_quantile {probability} {df}")
    assert quantile == pytest.approx(stats.t.ppf(probability, df), rel=QUANTILE)


def test_t_quantile_lower(tcl):
    with pytest.raises(tcl.Error):
        tcl("::abmis::stats::t_quantile 0.5 10")
