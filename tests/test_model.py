import math
import subprocess
from pathlib import Path

import pytest

from biolat import model
from biolat.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "model"


# statistics

def test_normal_tail_at_three_sigma():
    assert 10 ** model.log10_normal_cdf(-3.0) == pytest.approx(1.349898e-3, rel=1e-5)
    assert 10 ** model.log10_normal_cdf(3.0) == pytest.approx(1 - 1.349898e-3, rel=1e-6)


@pytest.mark.parametrize("z", [-30.5, -32.0, -37.0])
def test_asymptotic_tail_meets_the_exact_one(z):
    exact = math.log10(0.5 * math.erfc(-z / math.sqrt(2)))
    assert model.log10_normal_cdf(z) == pytest.approx(exact, abs=1e-6)


@pytest.mark.parametrize("probability, degrees, quantile", [
    (0.05, 7, 2.16735), (0.05, 1, 0.00393214), (0.95, 10, 18.3070), (0.05, 39, 25.6954),
])
def test_chi_square_quantiles_from_the_table(probability, degrees, quantile):
    assert model.chi_square_quantile(probability, degrees) == pytest.approx(quantile, rel=1e-4)


def test_sigma_bound_of_eight_samples():
    values = [-3.0, -2.0, -1.0, 0.0, 0.0, 1.0, 2.0, 3.0]
    sample = math.sqrt(sum(v * v for v in values) / 7)
    assert model.sigma_upper_bound(values) == pytest.approx(sample * math.sqrt(7 / 2.16735), rel=1e-4)


@pytest.mark.parametrize("values", [[1.0, 1.0, 1.0, 1.0], [0.5, 1.5]])
def test_sigma_bound_refuses_identical_or_too_few_samples(values):
    with pytest.raises(MeasureError):
        model.sigma_upper_bound(values)


# model terms

def test_mux_time_constant_recovers_a_known_lag():
    slope, tau, drop_ns = 4.0, 0.1, 0.2
    drop_v = slope * (drop_ns - tau * (1 - math.exp(-drop_ns / tau)))
    assert model.mux_time_constant_ns(slope, drop_ns, drop_v) == pytest.approx(tau, rel=1e-6)


def test_mux_time_constant_refuses_a_leading_data_line():
    with pytest.raises(MeasureError):
        model.mux_time_constant_ns(4.0, 0.05, 0.25)


def test_resolve_terms_recover_a_known_latch():
    offset, tau, share, supply = 0.4, 0.03, 0.5, 1.8
    splits = (100.0, 400.0)
    times = tuple(offset + tau * math.log(900.0 / ((1 - share) * s)) for s in splits)
    assert model.resolve_terms(splits, times, share, supply) == pytest.approx((offset, tau), rel=1e-9)
    with pytest.raises(MeasureError):
        model.resolve_terms(splits[::-1], times[::-1], share, supply)


def terms(**changes):
    values = {"offset_mean_mv": 0.0, "offset_sigma_mv": 10.0, "droop_sensitivity_mv_per_v": 0.0}
    values.update(changes)
    return values


def test_failure_probability_at_three_sigma_of_margin():
    assert model.failure_log10(30.0, terms()) == pytest.approx(math.log10(1.349898e-3), abs=1e-5)


def test_failure_probability_takes_the_worse_offset_sign_and_the_droop_shift():
    plus = model.failure_log10(32.0, terms(offset_mean_mv=2.0))
    minus = model.failure_log10(32.0, terms(offset_mean_mv=-2.0))
    drooped = model.failure_log10(32.0, terms(droop_sensitivity_mv_per_v=20.0))
    assert plus == pytest.approx(minus) == pytest.approx(drooped)
    assert plus == pytest.approx(math.log10(1.349898e-3), abs=1e-5)


def test_march_expectation_at_zero_split():
    expected, variance = model.march_expectation(0.0, terms(offset_sigma_mv=1.0), 64)
    assert expected == pytest.approx(64 * 4 * (0.5 * 192 + 0.5 * 128))
    assert variance == pytest.approx(64 * 4 * (0.5 * 192**2 + 0.5 * 128**2 - 160**2))


# bench output

def test_figures_are_read_once_each():
    text = "noise\nalpha = 1.5\nbeta = -2e-3\n"
    assert model.figures_in(text, ("alpha", "beta"), "log") == {"alpha": 1.5, "beta": -2e-3}


@pytest.mark.parametrize("text", ["alpha = 1\nalpha = 2\n", "beta = 1\n", "alpha = abc\n", "alpha = nan\n"])
def test_missing_repeated_or_garbled_figures_fail(text):
    with pytest.raises(MeasureError):
        model.figures_in(text, ("alpha",), "log")


def test_parameter_file_needs_every_term(tmp_path):
    with pytest.raises(MeasureError):
        model.write_terms(tmp_path / "terms.txt", {"supply_v": 1.8})


# the model in Icarus

def run_read_bench(tmp_path, parameter_file, droop_v=None):
    program = tmp_path / "read_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program),
                    str(model.MODEL / "biolat_model.sv"), str(model.MODEL / "read_bench.sv")],
                   check=True, capture_output=True)
    droop = [] if droop_v is None else [f"+droop={droop_v}"]
    return subprocess.run(["vvp", "-n", str(program), f"+parameters={parameter_file}", "+supply=1.8"] + droop,
                          capture_output=True, text=True)


@pytest.mark.parametrize("name, split_mv, access_ns", [
    # split clamped at V_sw = 0.3 V, t_res = 0.4 + 0.03 ln(0.9 / 0.15)
    ("terms.txt", 300.0, 0.8 + 0.4 + 0.03 * math.log(0.9 / 0.15) + 0.3),
    # split from the lagged ramp, 4 V/ns (0.4 ns - 0.1 ns (1 - e^-4))
    ("terms_ramp.txt", 4000 * (0.4 - 0.1 * (1 - math.exp(-4))),
     0.8 + 0.4 + 0.03 * math.log(0.9 / (0.5 * 4 * (0.4 - 0.1 * (1 - math.exp(-4))))) + 0.3),
])
def test_model_read_matches_its_equations(tmp_path, name, split_mv, access_ns):
    ran = run_read_bench(tmp_path, CASES / name)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    found = model.figures_in(ran.stdout, ("read_2_access_ns", "read_4_access_ns", "split_at_sense_mv"), name)
    assert found["split_at_sense_mv"] == pytest.approx(split_mv, abs=0.01)
    assert found["read_2_access_ns"] == pytest.approx(access_ns, abs=0.002)
    assert found["read_4_access_ns"] == pytest.approx(access_ns, abs=0.002)


def test_drooped_read_is_later_by_the_droop_delay(tmp_path):
    quiet = model.figures_in(run_read_bench(tmp_path, CASES / "terms.txt").stdout,
                             ("read_2_access_ns",), "quiet")["read_2_access_ns"]
    drooped = model.figures_in(run_read_bench(tmp_path, CASES / "terms.txt", 0.1).stdout,
                               ("read_2_access_ns",), "drooped")["read_2_access_ns"]
    # 2 ns/V over a 0.1 V droop
    assert drooped - quiet == pytest.approx(0.2, abs=0.002)


@pytest.mark.parametrize("name", ["terms_garbled.txt", "terms_short.txt", "terms_repeated.txt", "no_such_file.txt"])
def test_model_refuses_a_garbled_short_repeated_or_missing_parameter_file(tmp_path, name):
    ran = run_read_bench(tmp_path, CASES / name)
    assert ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr
    assert "read_2_access_ns" not in ran.stdout


def test_march_counts_follow_the_expectation(tmp_path):
    parameters = {}
    for line in (CASES / "terms_march.txt").read_text().splitlines():
        name, value = line.split()
        parameters[name] = float(value)
    output = model.icarus(tmp_path, "march_bench", [
        f"+parameters={CASES / 'terms_march.txt'}", "+macros=1280", "+seed=3",
        "+split_step_mv=2", "+split_stop_mv=8", f"+droop_v={model.DROOP_V}"])
    rows = [line.split() for line in output.splitlines() if line.startswith("march ")]
    assert len(rows) == 5
    for row in rows:
        split_mv, failures = float(row[2]), int(row[6])
        expected, variance = model.march_expectation(split_mv, parameters, 1280)
        assert abs(failures - expected) < 5 * math.sqrt(variance) + 1
