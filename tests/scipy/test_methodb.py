import numpy as np
import pytest
from scipy import optimize

# FORWARD MODEL OF THE STRUCTURE

# A stage is an inverter whose nominal curve is g(x) = V/2 - V/2 tanh(k (x -
# V/2)), with its fixed point at V/2 and the gain -k V/2 there. A device's
# delvto shifts its stage's curve along the input by a signed shift per volt
# of delvto, so a stage with shifts s follows g(x - s). Stage one settles at
# V1 = g(V1 - s1) and stage two gives V2 = g(V1 - s2). The weights come
# from a delvto step on a stage-one device of the nominal structure, as the
# nominal bench takes them, so the model never writes |AV| + 1.

SUPPLIES = [1.2, 1.4, 1.6, 1.8]
GAINS = {1.2: 3.0, 1.4: 4.0, 1.6: 5.0, 1.8: 6.0}
STEP = 0.005
SAMPLES = 200

# Shift per volt of delvto of each device type, by sizing and supply
SHIFTS = {
    "ns_ps": {"n": [0.70, 0.72, 0.74, 0.76], "p": [0.45, 0.43, 0.41, 0.39]},
    "ns_pl": {"n": [0.55, 0.56, 0.57, 0.58], "p": [0.60, 0.59, 0.58, 0.57]},
    "nl_ps": {"n": [0.80, 0.83, 0.86, 0.89], "p": [0.30, 0.28, 0.26, 0.24]},
    "nl_pl": {"n": [0.62, 0.63, 0.64, 0.65], "p": [0.50, 0.49, 0.48, 0.47]},
}
LABELS = {"ns_ps": ("nA", "pA"), "ns_pl": ("nA", "pB"), "nl_ps": ("nB", "pA"), "nl_pl": ("nB", "pB")}
SIGMAS = {"nA": 12e-3, "nB": 3e-3, "pA": 8e-3, "pB": 2e-3}


def curve(supply):
    slope = 2.0 * GAINS[supply] / supply
    return lambda x: supply / 2 - supply / 2 * np.tanh(slope * (x - supply / 2))


def settle(g, shift, supply):
    return optimize.brentq(lambda v: g(v - shift) - v, 0.0, supply, xtol=1e-15, rtol=1e-15)


def weight(g, shift_per_volt, supply):
    up = settle(g, shift_per_volt * STEP, supply)
    down = settle(g, -shift_per_volt * STEP, supply)
    return abs(up - down) / (2 * STEP)


# Each size's delvto difference between the stages is a centred column,
# and the four columns are orthogonal, so the offsets' spread holds no
# cross term and each size's sigma is known exactly from its own column.
def differences(seed):
    generator = np.random.default_rng(seed)
    raw = generator.standard_normal((SAMPLES, len(SIGMAS)))
    raw -= raw.mean(axis=0)
    columns, _ = np.linalg.qr(raw)
    scaled = columns * np.sqrt(SAMPLES) * np.sqrt(2) * np.array(list(SIGMAS.values()))
    return dict(zip(SIGMAS, scaled.T))


def expected_sigmas(columns):
    return {label: np.sqrt(np.mean(columns[label] ** 2) / 2) for label in SIGMAS}


def structure_rows(seed):
    generator = np.random.default_rng(seed + 1)
    columns = differences(seed)
    rows = []
    for sizing, (n_label, p_label) in LABELS.items():
        second_n = 0.02 * generator.standard_normal(SAMPLES)
        second_p = 0.02 * generator.standard_normal(SAMPLES)
        first_n = second_n + columns[n_label]
        first_p = second_p + columns[p_label]
        points = []
        for index, supply in enumerate(SUPPLIES):
            g = curve(supply)
            a = SHIFTS[sizing]["n"][index]
            b = SHIFTS[sizing]["p"][index]
            v1 = np.array([settle(g, a * n + b * p, supply) for n, p in zip(first_n, first_p)])
            v2 = g(v1 - (a * second_n + b * second_p))
            inputs = np.round(np.arange(0.0, supply + 5e-4, 1e-3), 6)
            points.append((supply, v1, v2, inputs, g(inputs), weight(g, a, supply), weight(g, b, supply)))
        rows.append((sizing, n_label, p_label, points))
    return rows, expected_sigmas(columns)


def tcl_words(values):
    return "{" + " ".join(repr(float(value)) for value in values) + "}"


def write_rows(rows, file):
    lines = []
    for sizing, n_label, p_label, points in rows:
        parts = []
        for supply, v1, v2, inputs, outputs, wn, wp in points:
            parts.append(
                " ".join([repr(supply), tcl_words(v1), tcl_words(v2), tcl_words(inputs), tcl_words(outputs), repr(wn), repr(wp)])
            )
        lines.append(f"{sizing} {n_label} {p_label} {{{' '.join(parts)}}}")
    file.write_text("\n".join(lines) + "\n")


# The analysis refers every sample through the tabled curve, fits it, and
# inverts the four sizings. Every supply lies below the beta condition.
ANALYSIS = """\
set settings {rail_share 0.1 central_share 0.25 clip_limit 0.02 least_inside 20 beta_overdrive 1.0}
set sizings {}
foreach line [split [string trim [::abmis::read_file {FILE}]] \\n] {
    lassign $line sizing n_label p_label rows
    set points {}
    foreach {supply v1s v2s inputs outputs wn wp} $rows {
        set point [::abmis::methodb::supply_estimates $supply $v1s $v2s [list $inputs $outputs] $settings 0]
        dict set point weight_n1 $wn
        dict set point weight_p1 $wp
        dict set point overdrive 0.5
        lappend points $point
    }
    lappend sizings [dict create sizing $sizing kind mixed n dev n_size [list $n_label 1] p dev p_size [list $p_label 1] \\
        points $points]
}
set inversion [::abmis::methodb::inversion $sizings $settings]
concat {*}[lmap label {nA nB pA pB} {dict get $inversion sigmas "dev $label/1" sigma}] \\
    {*}[lmap sizing $sizings {lmap point [dict get $sizing points] {dict get $point clipped}}]
"""


# The gains of 3 to 6 put (|AV| + 1)/|AV| at 1.17 to 1.33, and the two
# types' weights differ by a third or more, so a dropped (|AV| + 1) factor
# or a weight taken from the other device misses by far more than the 1%
# allowed. The 1% covers the referral through a curve tabled every 1 mV.
@pytest.mark.parametrize("seed", [41, 42])
def test_inversion_forward_model(tcl, tmp_path, seed):
    rows, expected = structure_rows(seed)
    file = tmp_path / "structures.txt"
    write_rows(rows, file)
    values = tcl(ANALYSIS.replace("FILE", file.as_posix()))
    recovered = dict(zip(["nA", "nB", "pA", "pB"], values[:4]))
    assert values[4:] == [0.0] * (len(LABELS) * len(SUPPLIES))
    for label in SIGMAS:
        assert recovered[label] == pytest.approx(expected[label], rel=1e-2)


def test_forward_model_gain():
    for supply in SUPPLIES:
        g = curve(supply)
        fixed = settle(g, 0.0, supply)
        slope = (g(fixed + 1e-6) - g(fixed - 1e-6)) / 2e-6
        assert fixed == pytest.approx(supply / 2, rel=1e-12)
        assert slope == pytest.approx(-GAINS[supply], rel=1e-6)
