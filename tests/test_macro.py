from pathlib import Path

import pytest

from biolat import macro, measure, stimulus
from biolat.stimulus import Operation

CASES = Path(__file__).parent / "cases"
PLAN = [Operation(True, 0, 0xF), Operation(False, 0), Operation(True, 0, 0x0), Operation(False, 0)]


def judged(plan=PLAN, initial=None, bitlines=False):
    record = measure.read_columns(CASES / "macro_four_cycles.txt")
    return macro.judge_reads(record, plan, initial or {0: 0}, 1.8, bitlines)


def test_reads_of_a_known_record():
    reads, edges = judged()
    assert edges == pytest.approx([5, 15, 25, 35], abs=1e-3)
    figures = macro.summary(reads)
    assert figures["correct_bits"] == 8
    assert figures["missing_edges"] == 0
    assert figures["max_access_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["min_split_mv"] == pytest.approx(140, abs=2)
    assert sorted(reads[1].data_line_split_mv) == pytest.approx([210] * 4, abs=2)


def test_kickback_on_the_high_bitline():
    reads, _ = judged(bitlines=True)
    assert reads[0].kickback_mv == pytest.approx([80] * 4, abs=1)
    assert reads[1].kickback_mv == pytest.approx([90] * 4, abs=1)
    assert reads[0].bitline_split_mv == pytest.approx([400] * 4, abs=5)
    for order in (reads, reads[::-1]):
        largest, share = macro.kickback(order)
        assert largest == pytest.approx(90, abs=1)
        assert share == pytest.approx(20, abs=0.5)


def test_kickback_without_bitlines_fails():
    reads, _ = judged()
    with pytest.raises(measure.MeasureError):
        macro.kickback(reads)


def test_wrong_expectation_counts_wrong_bits():
    plan = [Operation(True, 0, 0xF), Operation(False, 0), Operation(True, 0, 0xF), Operation(False, 0)]
    reads, _ = judged(plan)
    assert macro.summary(reads)["correct_bits"] == 4
    assert reads[1].missing_edges == 0
    assert all(split < 0 for split in reads[1].data_line_split_mv)


def test_plan_longer_than_record_fails():
    with pytest.raises(measure.MeasureError):
        judged(PLAN + PLAN)


def test_checkerboard_plan_reads_every_word_twice():
    expected = stimulus.expected_reads(stimulus.checkerboard_plan(), stimulus.checkerboard_initial())
    assert len(expected) == 128
    assert sum(bin(word).count("1") for word in expected.values()) == 256
