from pathlib import Path

import pytest

from biolat import measure, model, stimulus
from biolat.stimulus import Operation

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FULL_PLAN = stimulus.read_plan()
READS = sorted(stimulus.expected_reads(FULL_PLAN, stimulus.read_initial()))


def rerun_of(cycle):
    return stimulus.rerun_plan(FULL_PLAN, stimulus.read_initial(), cycle)


# rerun plan

@pytest.mark.parametrize("cycle", READS)
def test_rerun_reads_what_the_read_bench_reads(cycle):
    rerun = rerun_of(cycle)
    full = stimulus.expected_reads(FULL_PLAN, stimulus.read_initial())
    wanted = {c - rerun.first_cycle: word for c, word in full.items() if rerun.first_cycle <= c <= cycle}
    assert stimulus.expected_reads(rerun.plan, rerun.initial) == wanted
    assert len(rerun.plan) == cycle - rerun.first_cycle + 1
    assert rerun.plan[1:] == FULL_PLAN[rerun.first_cycle + 1:cycle + 1]


def test_slowest_read_at_tt_starts_quiet_at_the_read_before():
    rerun = rerun_of(31)
    assert rerun.first_cycle == 28
    assert [op.write for op in rerun.plan] == [False, True, True, False]
    assert not rerun.plan[0].droop and rerun.plan[0].narrow_inputs
    assert rerun.plan[-1].droop and rerun.plan[-1].narrow_inputs
    assert rerun.output_word == 0x0
    assert stimulus.expected_reads(rerun.plan, rerun.initial) == {0: 0xF, 3: 0xC}


def test_output_latches_start_at_the_word_read_before():
    assert rerun_of(24).output_word == stimulus.expected_reads(FULL_PLAN, stimulus.read_initial())[20]
    assert rerun_of(1).first_cycle == 0 and rerun_of(1).output_word == 0


@pytest.mark.parametrize("cycle", [0, 29, 30, len(FULL_PLAN), -1, "31", 31.0])
def test_rerun_refuses_a_write_or_a_cycle_outside_the_plan(cycle):
    with pytest.raises(ValueError):
        rerun_of(cycle)


def test_rerun_refuses_a_word_without_stored_state():
    initial = stimulus.read_initial()
    del initial[1]
    with pytest.raises(ValueError):
        stimulus.rerun_plan(FULL_PLAN, initial, 31)


def test_committed_includes_are_current(tmp_path):
    for cycle in {stimulus.SLOWEST_READ_CYCLE, *stimulus.SLOWEST_READ_CYCLES.values()}:
        name = stimulus.slowest_stimulus_name(cycle)
        stimulus.write_rerun_include(tmp_path / name, rerun_of(cycle),
                                     f"read bench cycle {cycle} from the read before it",
                                     stimulus.WINDOW_STEP_PS)
        assert (ROOT / "benches" / name).read_text() == (tmp_path / name).read_text()


def test_include_holds_timer_droop_windows_and_output_state(tmp_path):
    rerun = rerun_of(24)
    path = tmp_path / "rerun.spice"
    stimulus.write_rerun_include(path, rerun, "rerun", 20)
    text = path.read_text()
    for source in ("Bsae_timer", "Bdroop", "Vwindow", ".param tstop=35.0n"):
        assert source in text
    for bit in range(stimulus.BITS):
        level = "{vdd}" if (rerun.output_word >> bit) & 1 else "{0}"
        assert f".ic v(xdut.xslice{bit}.stored)={level}" in text


# judging the rerun

def shifted_four_cycles(tmp_path, shift_ns=10.0):
    """The four-cycle case without its first cycle, as a rerun of its last read would run."""
    lines = (CASES / "macro_four_cycles.txt").read_text().splitlines()
    body = [line for line in lines if not line.startswith("#")]
    kept = [body[0]]
    for line in body[1:]:
        fields = line.split()
        time = float(fields[0]) - 1e-9 * shift_ns
        if time >= 0:
            kept.append(" ".join([f"{time:.6e}"] + fields[1:]))
    path = tmp_path / "rerun.txt"
    path.write_text("\n".join(kept) + "\n")
    return path


FOUR_CYCLES = [Operation(True, 0, 0xF), Operation(False, 0), Operation(True, 0, 0x0), Operation(False, 0)]


def test_rerun_times_only_its_last_read(tmp_path):
    rerun = stimulus.rerun_plan(FOUR_CYCLES, {0: 0}, 3)
    assert rerun.plan == FOUR_CYCLES[1:]
    record = measure.read_columns(shifted_four_cycles(tmp_path))
    figures = model.judge_rerun(record, rerun, 1.8)
    assert figures["correct_bits"] == 4
    assert figures["max_access_ns"] == pytest.approx(1.5, abs=0.01)


def test_rerun_with_a_wrong_expectation_fails(tmp_path):
    rerun = stimulus.rerun_plan(FOUR_CYCLES, {0: 0}, 3)
    wrong = stimulus.Rerun(rerun.plan, {0: 0x0}, rerun.output_word, rerun.first_cycle)
    record = measure.read_columns(shifted_four_cycles(tmp_path))
    with pytest.raises(measure.MeasureError):
        model.judge_rerun(record, wrong, 1.8)


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "missing.txt"])
def test_rerun_record_missing_or_garbled_fails(name):
    rerun = stimulus.rerun_plan(FOUR_CYCLES, {0: 0}, 3)
    with pytest.raises(measure.MeasureError):
        model.judge_rerun(measure.read_columns(CASES / name), rerun, 1.8)
