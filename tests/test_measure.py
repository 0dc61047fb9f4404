import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from biolat import measure

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def butterfly(name):
    curves = measure.read_columns(CASES / name)
    return curves["v-sweep"], curves["v(out_left)"], curves["v(out_right)"]


def test_read_bump_lobes_are_half_supply_less_bump():
    upper, lower = measure.square_lobes(*butterfly("butterfly_read_bump.txt"))
    assert upper == pytest.approx(0.6, abs=0.005)
    assert lower == pytest.approx(0.6, abs=0.005)


@pytest.mark.parametrize("name, lobes", [
    ("butterfly_left_weak.txt", (0.7, 0.9)),
    ("butterfly_right_weak.txt", (0.9, 0.7)),
])
def test_unequal_lobes_pick_the_smaller_in_either_order(name, lobes):
    found = measure.square_lobes(*butterfly(name))
    assert found == pytest.approx(lobes, abs=0.005)
    assert measure.max_square(*butterfly(name)) == pytest.approx(0.7, abs=0.005)


def test_single_crossing_has_no_margin():
    sweep = np.linspace(0, 1.8, 901)
    flipped = 0.9 + 0.0 * sweep
    assert measure.max_square(sweep, flipped, flipped) == pytest.approx(0.0, abs=1e-9)


def test_trip_point_of_linear_curve():
    curves = measure.read_columns(CASES / "transfer_linear.txt")
    assert measure.trip_point(curves["v-sweep"], curves["v(out)"]) == pytest.approx(0.6, abs=0.002)


def test_split_is_taken_on_the_rising_enable_with_its_sign():
    record = measure.read_columns(CASES / "bitline_split.txt")
    t, bl, blb, sae = (record[n] for n in ("time", "v(bl)", "v(blb)", "v(sae)"))
    [(when, split)] = measure.split_at_enable(t, bl, blb, sae, 0.9)
    assert when == pytest.approx(1.5e-9, abs=1e-12)
    assert split == pytest.approx(0.100, abs=0.002)
    [(_, swapped)] = measure.split_at_enable(t, blb, bl, sae, 0.9)
    assert swapped == pytest.approx(-0.100, abs=0.002)


def test_largest_fall_is_taken_inside_its_window():
    record = measure.read_columns(CASES / "bitline_kickback.txt")
    t, bl, blb = record["time"], record["v(bl)"], record["v(blb)"]
    assert measure.largest_fall(t, bl, 1.5e-9, 2.5e-9) == pytest.approx(0.25, abs=0.002)
    assert measure.largest_fall(t, bl, 1.5e-9, 3.5e-9) == pytest.approx(0.5, abs=0.002)
    assert measure.largest_fall(t, blb, 1.5e-9, 2.5e-9) == 0.0


def test_largest_fall_outside_the_record_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.largest_fall(t, t, 0.5e-9, 1.5e-9)


def test_enable_that_never_rises_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.split_at_enable(t, t, t, np.zeros_like(t), 0.9)


@pytest.mark.parametrize("name", ["missing.txt", "empty.txt", "garbled.txt"])
def test_bad_input_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(CASES / name)


def test_snm_post_prints_the_margin(tmp_path):
    shutil.copy(CASES / "butterfly_left_weak.txt", tmp_path / "butterfly.txt")
    result = subprocess.run([sys.executable, "-m", "biolat.snm"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin"})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["read_snm_mv"]) == pytest.approx(700, abs=5)


@pytest.mark.parametrize("name", [None, "garbled.txt"])
def test_snm_post_fails_without_a_good_butterfly(tmp_path, name):
    if name:
        shutil.copy(CASES / name, tmp_path / "butterfly.txt")
    result = subprocess.run([sys.executable, "-m", "biolat.snm"], cwd=ROOT, capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin"})
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout
