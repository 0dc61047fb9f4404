"""Figures of the checkerboard bench: bits read back, worst split and access."""

from biolat import macro, measure, stimulus
from biolat.postrun import report


def figures(folder):
    record = measure.read_columns(folder / "checkerboard.txt")
    plan = stimulus.checkerboard_plan()
    reads, _ = macro.judge_reads(record, plan, stimulus.checkerboard_initial(),
                                 macro.supply_voltage())
    return macro.summary(reads)


if __name__ == "__main__":
    report(figures)
