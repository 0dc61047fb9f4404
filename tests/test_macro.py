from pathlib import Path

import numpy as np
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
    # Q crosses 0.5 ns and 0.8 ns after SAE
    assert reads[0].sense_to_q_ns == pytest.approx([0.5] * 4, abs=0.01)
    assert reads[1].sense_to_q_ns == pytest.approx([0.8] * 4, abs=0.01)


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


NARROW_PLAN = [Operation(True, 5, 0x3, narrow_inputs=True), Operation(False, 5, narrow_inputs=True)]


@pytest.mark.parametrize("name", ["macro_selects.txt", "macro_selects_swapped.txt"])
def test_decode_margin_is_the_least_of_the_narrowed_cycles(name):
    record = measure.read_columns(CASES / name)
    assert macro.decode_margin_ns(record, NARROW_PLAN, [5, 15], 1.8) == pytest.approx(0.7, abs=0.005)


def test_decode_margin_needs_a_narrowed_cycle():
    record = measure.read_columns(CASES / "macro_selects.txt")
    plan = [Operation(True, 5, 0x3), Operation(False, 5)]
    with pytest.raises(measure.MeasureError):
        macro.decode_margin_ns(record, plan, [5, 15], 1.8)


def test_wrong_wordline_counts_only_while_the_wordline_enable_is_high():
    record = measure.read_columns(CASES / "macro_selects.txt")
    assert macro.wrong_selects(record, NARROW_PLAN, [5, 15], 1.8) == 1


def test_wrong_select_needs_the_wordlines():
    record = measure.read_columns(CASES / "macro_four_cycles.txt")
    with pytest.raises(measure.MeasureError):
        macro.wrong_selects(record, PLAN, [5, 15, 25, 35], 1.8)


def test_q_moves_only_in_the_reads_of_a_known_record():
    record = measure.read_columns(CASES / "macro_four_cycles.txt")
    edges = [5, 15, 25, 35]
    assert macro.cycles_moving_q(record, [1, 3], edges, 1.8) == 2
    assert macro.cycles_moving_q(record, [0, 2], edges, 1.8) == 0
    assert macro.writes_moving_q(record, PLAN, edges, 1.8) == 0


def test_reread_is_a_read_of_the_word_just_read():
    plan = [Operation(False, 9), Operation(False, 9), Operation(True, 9, 1), Operation(False, 9),
            Operation(False, 8)]
    assert stimulus.rereads(plan) == [1]
    assert stimulus.rereads(stimulus.read_plan()) == [16, 33]


def test_narrow_inputs_leave_the_value_only_inside_the_window():
    levels = [0, 1, 1]
    points = stimulus._pwl(levels, [False, True, True])
    edge = stimulus.rising_edge_ns
    middles = [round((a[0] + b[0]) / 2, 3) for a, b in zip(points[1::2], points[2::2])]
    assert middles == [
        round(edge(1) - stimulus.SETUP_NS, 3),
        round(edge(1) + stimulus.HOLD_NS, 3),
        round(edge(2) - stimulus.SETUP_NS, 3),
        round(edge(2) + stimulus.HOLD_NS, 3),
    ]
    assert [level for _, level in points[2::2]] == [1, 0, 1, 0]


def amplifier_record(decide_at_ns):
    t = np.linspace(0.0, 4.0, 401)
    record = {"time": t * 1e-9}
    for bit in range(macro.SLICES):
        falling = np.clip((t - 1.0) / (decide_at_ns - 1.0), 0.0, 1.0)
        record[f"v(xdut.xslice{bit}.out)"] = 1.8 - 1.8 * falling
        record[f"v(xdut.xslice{bit}.outb)"] = np.full_like(t, 1.8)
        record[f"v(xdut.xslice{bit}.dl)"] = 1.8 - 0.2 * np.clip(t - 1.0, 0.0, 2.0)
        record[f"v(xdut.xslice{bit}.dlb)"] = 1.8 - 0.1 * np.clip(t - 1.0, 0.0, 2.0)
    return t, record


def test_data_line_fall_is_taken_at_the_decision():
    t, record = amplifier_record(decide_at_ns=3.0)
    # the outputs stand 0.9 V apart half way to 3 ns, at 2 ns
    assert macro.decision_ns(record, t, 0, 1.0, 1.8) == pytest.approx(2.0, abs=0.01)
    assert 1e3 * macro.data_line_fall(record, t, 0, 1.0, 1.8) == pytest.approx(200, abs=1)


def test_undecided_amplifier_fails():
    t, record = amplifier_record(decide_at_ns=3.0)
    record["v(xdut.xslice2.out)"] = np.full_like(t, 1.8)
    with pytest.raises(measure.MeasureError):
        macro.data_line_fall(record, t, 2, 1.0, 1.8)


def test_both_stored_nodes_high_are_counted():
    t = np.linspace(0.0, 1.0, 11)
    record = {"time": t}
    for bit in range(macro.SLICES):
        record[f"v(xdut.xslice{bit}.stored)"] = np.where(t < 0.5, 1.8, 0.0)
        record[f"v(xdut.xslice{bit}.stored_b)"] = np.where(t < 0.5, 0.0, 1.8)
    assert macro.stored_both_high(record, 1.8) == 0
    record["v(xdut.xslice1.stored_b)"] = np.where(t < 0.25, 0.0, 1.8)
    assert macro.stored_both_high(record, 1.8) == 2
    del record["v(xdut.xslice3.stored)"]
    with pytest.raises(measure.MeasureError):
        macro.stored_both_high(record, 1.8)
