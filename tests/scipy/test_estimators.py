import numpy as np
import pytest
from scipy import optimize, stats

LEVEL = 0.68
ONE_SIGMA = stats.chi2.ppf(LEVEL, 1)


def words(values):
    return " ".join(repr(float(value)) for value in values)


# HALF-NORMAL SIGMA

SIGMA = 3.0e-3


# Offsets whose magnitudes scipy draws from its half-normal of scale SIGMA,
# each given a random sign, so they are normal of sigma SIGMA.
def half_normal_offsets(seed, count=200):
    generator = np.random.default_rng(seed)
    magnitudes = stats.halfnorm.rvs(scale=SIGMA, size=count, random_state=generator)
    return magnitudes * generator.choice([-1.0, 1.0], count)


# scipy's half-normal of unit scale has the mean sqrt(2/pi), so the scale
# whose half-normal mean matches the sample mean of |u| is that mean over
# stats.halfnorm.mean().
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_half_normal(tcl, seed):
    offsets = half_normal_offsets(seed)
    expected = np.mean(np.abs(offsets)) / stats.halfnorm.mean()
    assert tcl(f"::abmis::estimators::half_normal {tcl.list(offsets)}") == pytest.approx([expected], rel=1e-12)
    assert tcl(f"::abmis::estimators::half_normal {tcl.list(offsets[::-1])}") == pytest.approx([expected], rel=1e-12)


# One estimate from 200 samples has a standard error of SIGMA times
# stats.halfnorm.std()/stats.halfnorm.mean()/sqrt(200), 5.3%, so the mean
# of 1000 sets has 0.17% and 0.7% is four of them. The spread of the 1000
# estimates must match that standard error within 10%, which its own
# sampling error of 2.2% leaves well clear. The samples go through a file
# because the command travels in the environment, whose entries Linux caps
# at 128 kB.
def test_half_normal_unbiased(tcl, tmp_path):
    samples = np.stack([half_normal_offsets(seed) for seed in range(1000)])
    file = tmp_path / "samples.txt"
    file.write_text("\n".join(words(sample) for sample in samples) + "\n")
    command = (
        f"set text [::abmis::read_file {{{file.as_posix()}}}]\n"
        "lmap sample [split [string trim $text] \\n] {::abmis::estimators::half_normal $sample}"
    )
    estimates = np.array(tcl(command))
    assert estimates == pytest.approx(np.mean(np.abs(samples), axis=1) / stats.halfnorm.mean(), rel=1e-12)
    assert estimates.mean() == pytest.approx(SIGMA, rel=7e-3)
    error = SIGMA * stats.halfnorm.std() / stats.halfnorm.mean() / np.sqrt(200)
    assert estimates.std(ddof=1) == pytest.approx(error, rel=0.1)


# CENSORED NORMAL FIT

MEAN = 0.5e-3

# Lower and upper tail shares of the bounds, 30% and 60% in all
SHARES = {30: (0.12, 0.18), 60: (0.25, 0.35)}


def censored_sample(share, per_sample, seed):
    generator = np.random.default_rng(seed)
    offsets = MEAN + SIGMA * generator.standard_normal(200)
    lower_share, upper_share = SHARES[share]
    low = np.full(200, stats.norm.ppf(lower_share, MEAN, SIGMA))
    high = np.full(200, stats.norm.isf(upper_share, MEAN, SIGMA))
    if per_sample:
        low = low + 0.3 * SIGMA * generator.uniform(-1, 1, 200)
        high = high + 0.3 * SIGMA * generator.uniform(-1, 1, 200)
    kinds = np.where(offsets < low, "below", np.where(offsets > high, "above", "exact"))
    values = np.where(offsets < low, low, np.where(offsets > high, high, offsets))
    return kinds, values


def censored_command(kinds, values, level=LEVEL):
    observations = " ".join(f"{{{kind} {value!r}}}" for kind, value in zip(kinds, values.tolist()))
    return (
        f"set fit [::abmis::estimators::censored_fit {{{observations}}} {level}]\n"
        "lmap key {mean sigma log_likelihood sigma_low sigma_high exact below above} {dict get $fit $key}"
    )


def log_likelihood(mean, sigma, kinds, values):
    return (
        stats.norm.logpdf(values[kinds == "exact"], mean, sigma).sum()
        + stats.norm.logcdf(values[kinds == "below"], mean, sigma).sum()
        + stats.norm.logsf(values[kinds == "above"], mean, sigma).sum()
    )


# fmin's default stops at 1e-4 in loc and scale, absolute, which is a
# third of sigma here, so scipy's fit is given a tight Nelder-Mead.
def tight_fmin(func, x0, args=(), disp=0):
    return optimize.fmin(func, x0, args=args, xtol=1e-13, ftol=1e-12, maxiter=20000, maxfun=40000, disp=disp)


def profile_interval(kinds, values, level):
    exact = values[kinds == "exact"]

    def profile(sigma):
        found = optimize.minimize_scalar(
            lambda mean: -log_likelihood(mean, sigma, kinds, values),
            bracket=(exact.mean() - sigma, exact.mean() + sigma),
            tol=1e-12,
        )
        return -found.fun

    best = optimize.minimize_scalar(
        lambda log_sigma: -profile(np.exp(log_sigma)),
        bracket=(np.log(exact.std()) - 0.5, np.log(exact.std()) + 1.0),
        tol=1e-12,
    )
    sigma = np.exp(best.x)
    target = -best.fun - 0.5 * stats.chi2.ppf(level, 1)
    ends = [
        optimize.brentq(lambda s: profile(s) - target, sigma * factor, sigma, xtol=1e-18, rtol=1e-13)
        for factor in (0.5, 2.0)
    ]
    return ends


@pytest.mark.parametrize("share", sorted(SHARES))
@pytest.mark.parametrize("per_sample", [False, True], ids=["fixed", "per_sample"])
def test_censored_fit(tcl, share, per_sample):
    kinds, values = censored_sample(share, per_sample, seed=share + per_sample)
    # The drawn share of 200 has a standard error near 3.5%.
    censored = np.mean(kinds != "exact")
    assert abs(censored - share / 100) < 0.08

    data = stats.CensoredData(
        uncensored=values[kinds == "exact"], left=values[kinds == "below"], right=values[kinds == "above"]
    )
    loc, scale = stats.norm.fit(data, optimizer=tight_fmin)

    forward = tcl(censored_command(kinds, values))
    backward = tcl(censored_command(kinds[::-1], values[::-1]))
    mean, sigma, likelihood, low, high, exact, below, above = forward
    assert [mean, sigma] == pytest.approx([loc, scale], rel=1e-4)
    assert backward == pytest.approx(forward, rel=1e-9)
    assert [exact, below, above] == [np.sum(kinds == kind) for kind in ("exact", "below", "above")]

    # The likelihood is checked at the Tcl fit itself, so only the sums
    # of logs differ, each good to a few parts in 1e14.
    assert likelihood == pytest.approx(log_likelihood(mean, sigma, kinds, values), rel=1e-11)

    # Both ends come from the same likelihood and are searched to about
    # 1e-11 in ln(sigma).
    assert [low, high] == pytest.approx(profile_interval(kinds, values, LEVEL), rel=1e-9)


def test_censored_fit_level(tcl):
    kinds, values = censored_sample(30, True, seed=8)
    _, _, _, low, high, *_ = tcl(censored_command(kinds, values, 0.95))
    assert [low, high] == pytest.approx(profile_interval(kinds, values, 0.95), rel=1e-9)


# CENTRAL FRACTION

def windows_for(per_sample, seed):
    generator = np.random.default_rng(seed)
    if per_sample:
        low = -SIGMA * generator.uniform(0.5, 2.0, 200)
        high = SIGMA * generator.uniform(0.5, 2.0, 200)
    else:
        low = np.full(200, -1.1 * SIGMA)
        high = np.full(200, 0.9 * SIGMA)
    return low, high


def fraction_sigma(low, high, target):
    return optimize.brentq(
        lambda s: np.sum(stats.norm.cdf(high / s) - stats.norm.cdf(low / s)) - target,
        1e-6 * SIGMA,
        1e6 * SIGMA,
        xtol=1e-20,
        rtol=1e-14,
    )


def central_command(inside, low, high, level=LEVEL):
    windows = " ".join(f"{{{a!r} {b!r}}}" for a, b in zip(low.tolist(), high.tolist()))
    return (
        f"set fit [::abmis::estimators::central_fraction {inside} {{{windows}}} {level}]\n"
        "lmap key {sigma low high inside count} {dict get $fit $key}"
    )


@pytest.mark.parametrize("per_sample", [False, True], ids=["fixed", "per_sample"])
@pytest.mark.parametrize("level", [0.68, 0.95])
def test_central_fraction(tcl, per_sample, level):
    low, high = windows_for(per_sample, seed=21)
    offsets = SIGMA * np.random.default_rng(22).standard_normal(200)
    inside = int(np.sum((offsets > low) & (offsets < high)))
    count = low.size

    sigma, sigma_low, sigma_high, got_inside, got_count = tcl(central_command(inside, low, high, level))
    assert [got_inside, got_count] == [inside, count]

    # The bisection stops at 1e-11 in ln(sigma).
    assert sigma == pytest.approx(fraction_sigma(low, high, inside), rel=1e-10)

    # The count limits come from F quantiles found to 1e-10 with tcllib's
    # ln_Gamma, good to a few parts in 1e10, which moves sigma by less than
    # 1e-8.
    share_low = stats.beta.ppf((1 - level) / 2, inside, count - inside + 1)
    share_high = stats.beta.ppf((1 + level) / 2, inside + 1, count - inside)
    expected = [fraction_sigma(low, high, count * share_high), fraction_sigma(low, high, count * share_low)]
    assert [sigma_low, sigma_high] == pytest.approx(expected, rel=1e-8)

    backward = tcl(central_command(inside, low[::-1], high[::-1], level))
    assert backward == pytest.approx([sigma, sigma_low, sigma_high, inside, count], rel=1e-12)


@pytest.mark.parametrize("inside", [1, 199])
def test_central_fraction_edges(tcl, inside):
    low, high = windows_for(True, seed=23)
    sigma, sigma_low, sigma_high, *_ = tcl(central_command(inside, low, high))
    share_low = stats.beta.ppf((1 - LEVEL) / 2, inside, 200 - inside + 1)
    share_high = stats.beta.ppf((1 + LEVEL) / 2, inside + 1, 200 - inside)
    expected = [
        fraction_sigma(low, high, inside),
        fraction_sigma(low, high, 200 * share_high),
        fraction_sigma(low, high, 200 * share_low),
    ]
    assert [sigma, sigma_low, sigma_high] == pytest.approx(expected, rel=1e-8)


# NON-NEGATIVE LEAST SQUARES

def nnls_problem(kind, seed):
    generator = np.random.default_rng(seed)
    if kind == "well_posed":
        matrix = generator.uniform(0.1, 2.0, (12, 4))
        truth = np.array([1.5, 0.0, 0.7, 2.0])
    else:
        # The last column is the sum of the first two, so the matrix has
        # rank 4 of 5, while the data still come from nonnegative unknowns.
        matrix = generator.uniform(0.1, 2.0, (12, 5))
        matrix[:, 4] = matrix[:, 0] + matrix[:, 1]
        truth = np.array([1.0, 0.5, 0.0, 2.0, 0.8])
    vector = matrix @ truth + 0.2 * generator.standard_normal(12)
    weights = generator.uniform(0.5, 4.0, 12)
    return matrix, vector, weights


def nnls_command(matrix, vector, weights=None):
    rows = " ".join("{" + words(row) + "}" for row in matrix)
    weight_words = "{" + words(weights) + "}" if weights is not None else "{}"
    return (
        f"set fit [::abmis::estimators::nnls {{{rows}}} {{{words(vector)}}} {weight_words}]\n"
        "concat [dict get $fit residual] [llength [dict get $fit active]] [dict get $fit active] [dict get $fit solution]"
    )


def parse_nnls(values, unknowns):
    residual, count, *rest = values
    count = int(count)
    return residual, [int(index) for index in rest[:count]], np.array(rest[count:count + unknowns])


@pytest.mark.parametrize("kind", ["well_posed", "rank_deficient"])
@pytest.mark.parametrize("weighted", [False, True], ids=["unweighted", "weighted"])
@pytest.mark.parametrize("seed", [31, 32, 33])
def test_nnls(tcl, kind, weighted, seed):
    matrix, vector, weights = nnls_problem(kind, seed)
    root = np.sqrt(weights) if weighted else np.ones(vector.size)
    expected, norm = optimize.nnls(matrix * root[:, None], vector * root)

    residual, active, solution = parse_nnls(
        tcl(nnls_command(matrix, vector, weights if weighted else None)), matrix.shape[1]
    )
    assert residual == pytest.approx(norm**2, rel=1e-10)
    assert np.all(solution >= 0)
    assert active == [index for index in range(solution.size) if solution[index] > 0]

    # A rank-deficient matrix leaves the solution free along its null
    # space, but the fitted values are unique.
    assert matrix @ solution == pytest.approx(matrix @ expected, rel=1e-9, abs=1e-12)
    if kind == "well_posed":
        assert solution == pytest.approx(expected, rel=1e-9, abs=1e-12)
        assert active == list(np.flatnonzero(expected > 0))


@pytest.mark.parametrize("seed", [31, 34])
def test_nnls_permuted(tcl, seed):
    matrix, vector, weights = nnls_problem("well_posed", seed)
    order = np.array([2, 0, 3, 1])
    _, _, solution = parse_nnls(tcl(nnls_command(matrix, vector, weights)), 4)
    _, _, permuted = parse_nnls(tcl(nnls_command(matrix[:, order], vector, weights)), 4)
    assert permuted == pytest.approx(solution[order], rel=1e-12, abs=1e-15)


# NNLS PROFILE INTERVALS

def interval_problem(seed):
    generator = np.random.default_rng(seed)
    matrix = generator.uniform(0.2, 1.5, (12, 3))
    weights = generator.uniform(0.5, 4, 12)
    vector = matrix @ np.array([1.0, 0.0, 2.0]) + 0.3 * generator.standard_normal(12) / np.sqrt(weights)
    return matrix, vector, weights


def python_intervals(matrix, vector, weights, level):
    root = np.sqrt(weights)
    scaled = matrix * root[:, None]
    values = vector * root
    best, norm = optimize.nnls(scaled, values)
    threshold = norm**2 + stats.chi2.ppf(level, 1)
    intervals = []
    for index in range(matrix.shape[1]):
        others = np.delete(scaled, index, axis=1)

        def excess(fixed):
            return optimize.nnls(others, values - fixed * scaled[:, index])[1] ** 2 - threshold

        value = best[index]
        step = np.sqrt(stats.chi2.ppf(level, 1) / np.sum(scaled[:, index] ** 2))
        outside = value + step
        while excess(outside) <= 0:
            step *= 2
            outside = value + step
        high = optimize.brentq(excess, value, outside, xtol=1e-15, rtol=1e-13)
        low = 0.0 if value == 0 or excess(0.0) <= 0 else optimize.brentq(excess, 0.0, value, xtol=1e-15, rtol=1e-13)
        intervals.append([value, low, high])
    return np.array(intervals)


def intervals_command(matrix, vector, weights, level=LEVEL):
    rows = " ".join("{" + words(row) + "}" for row in matrix)
    return (
        f"concat {{*}}[::abmis::estimators::nnls_intervals {{{rows}}} {{{words(vector)}}} {{{words(weights)}}} {level}]"
    )


# Seed 0 drives the second unknown to zero and seed 2 leaves all three
# positive. The ends are bisected to 1e-11 of themselves.
@pytest.mark.parametrize("seed, zeros", [(0, 1), (2, 0)])
@pytest.mark.parametrize("level", [0.68, 0.95])
def test_nnls_intervals(tcl, seed, zeros, level):
    matrix, vector, weights = interval_problem(seed)
    expected = python_intervals(matrix, vector, weights, level)
    assert np.sum(expected[:, 0] == 0) == zeros

    got = np.array(tcl(intervals_command(matrix, vector, weights, level))).reshape(-1, 3)
    assert got == pytest.approx(expected, rel=1e-9, abs=1e-12)
    assert np.all(got[:, 1] >= 0)


def test_nnls_intervals_permuted(tcl):
    matrix, vector, weights = interval_problem(0)
    order = np.array([1, 2, 0])
    got = np.array(tcl(intervals_command(matrix, vector, weights))).reshape(-1, 3)
    permuted = np.array(tcl(intervals_command(matrix[:, order], vector, weights))).reshape(-1, 3)
    assert permuted == pytest.approx(got[order], rel=1e-12, abs=1e-15)


# GARBLED INPUT

GARBLED = [
    "::abmis::estimators::half_normal {1.0 two 3.0}",
    "::abmis::estimators::half_normal {1.0 NaN}",
    "::abmis::estimators::half_normal {}",
    "::abmis::estimators::sigma_error 1.0 1",
    "::abmis::estimators::sigma_error NaN 200",
    "::abmis::estimators::censored_fit {{exact 1} {exact 2} {above word}}",
    "::abmis::estimators::censored_fit {{exact 1} {exact nan} {below 0}}",
    "::abmis::estimators::censored_fit {{exact 1} {exact 2} {middle 0}}",
    "::abmis::estimators::censored_fit {}",
    "::abmis::estimators::central_fraction 1 {{-1 1} {0.5 2}}",
    "::abmis::estimators::central_fraction 1 {{-1 1} {-1 NaN}}",
    "::abmis::estimators::central_fraction many {{-1 1} {-1 1}}",
    "::abmis::estimators::central_fraction 1 {}",
    "::abmis::estimators::nnls {{1 0} {0 1}} {1 two}",
    "::abmis::estimators::nnls {{1 0} {0 NaN}} {1 1}",
    "::abmis::estimators::nnls {{1 0} {0}} {1 1}",
    "::abmis::estimators::nnls {{1 0} {0 1}} {1 1} {1 -1}",
    "::abmis::estimators::nnls {} {}",
    "::abmis::estimators::nnls_intervals {{1} {1}} {1 3} {1 NaN}",
    "::abmis::estimators::nnls_intervals {} {} {}",
]


@pytest.mark.parametrize("command", GARBLED)
def test_garbled(tcl, command):
    with pytest.raises(tcl.Error, match=r"^abmis: "):
        tcl(command)
