"""Judging the macro benches' records cycle by cycle."""

import os
from dataclasses import dataclass, field

import numpy as np

from biolat import measure, stimulus

SLICES = stimulus.BITS
EARLY_SAMPLE_NS = 4.0
LATE_SAMPLE_NS = 9.8
KICKBACK_WINDOW_NS = 1.0


def supply_voltage():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDD is not set")
    return float(value)


def column(record, name):
    try:
        return record[name]
    except KeyError:
        raise measure.MeasureError(f"the record has no column {name}") from None


@dataclass
class Read:
    cycle: int
    expected: int
    correct_bits: int = 0
    access_ns: list = field(default_factory=list)
    missing_edges: int = 0
    data_line_split_mv: list = field(default_factory=list)
    bitline_split_mv: list = field(default_factory=list)
    kickback_mv: list = field(default_factory=list)
    data_line_fall_mv: list = field(default_factory=list)
    sense_to_q_ns: list = field(default_factory=list)


def judge_reads(record, plan, initial, vdd, bitlines=False, amplifier=False):
    """Check every read of a plan against the memory contents it implies."""
    t = column(record, "time") * 1e9
    clock = column(record, "v(clk)")
    outputs = [column(record, f"v(q{b})") for b in range(SLICES)]
    enable = column(record, "v(xdut.sae)")
    half = vdd / 2
    clock_edges = measure.crossings(t, clock, half, "rise")
    if len(clock_edges) != len(plan):
        raise measure.MeasureError(f"{len(clock_edges)} clock edges for {len(plan)} cycles")

    reads = []
    for cycle, word in stimulus.expected_reads(plan, initial).items():
        read = Read(cycle, word)
        edge = clock_edges[cycle]
        window = (t >= edge) & (t <= edge + stimulus.PERIOD_NS)
        column_address = plan[cycle].address & 3

        for bit in range(SLICES):
            want = (word >> bit) & 1
            early = measure.value_at(t, outputs[bit], edge + EARLY_SAMPLE_NS) > half
            late = measure.value_at(t, outputs[bit], edge + LATE_SAMPLE_NS) > half
            read.correct_bits += int(early == want and late == want)

            before = measure.value_at(t, outputs[bit], edge) > half
            if before != want:
                found = measure.crossings(t[window], outputs[bit][window], half,
                                          "rise" if want else "fall")
                if found:
                    read.access_ns.append(found[0] - edge)
                else:
                    read.missing_edges += 1

        sense_edges = measure.crossings(t[window], enable[window], half, "rise")
        if len(sense_edges) != 1:
            raise measure.MeasureError(f"cycle {cycle}: SAE rose {len(sense_edges)} times")
        when = sense_edges[0]
        read.sense_to_q_ns = [edge + access - when for access in read.access_ns]
        for bit in range(SLICES):
            sign = 1 if (word >> bit) & 1 else -1
            line = column(record, f"v(xdut.xslice{bit}.dl)")
            line_bar = column(record, f"v(xdut.xslice{bit}.dlb)")
            split = measure.value_at(t, line, when) - measure.value_at(t, line_bar, when)
            read.data_line_split_mv.append(1e3 * sign * split)
            if bitlines:
                index = 4 * bit + column_address
                line = column(record, f"v(xdut.bl{index})")
                line_bar = column(record, f"v(xdut.blb{index})")
                split = measure.value_at(t, line, when) - measure.value_at(t, line_bar, when)
                read.bitline_split_mv.append(1e3 * sign * split)
                high = line if sign > 0 else line_bar
                read.kickback_mv.append(1e3 * measure.largest_fall(t, high, when,
                                                                   when + KICKBACK_WINDOW_NS))
            if amplifier:
                read.data_line_fall_mv.append(1e3 * data_line_fall(record, t, bit, when, vdd))
        reads.append(read)
    return reads, clock_edges


def decision_ns(record, t, bit, start, vdd):
    """First time after start at which the amplifier's outputs stand half the supply apart."""
    out = column(record, f"v(xdut.xslice{bit}.out)")
    out_bar = column(record, f"v(xdut.xslice{bit}.outb)")
    apart = np.abs(out - out_bar)
    after = t >= start
    found = measure.crossings(t[after], apart[after], vdd / 2, "rise")
    if not found:
        raise measure.MeasureError(f"slice {bit}: the amplifier did not decide after {start:g} ns")
    return found[0]


def data_line_fall(record, t, bit, when, vdd):
    """How far the data lines fall from SAE to the decision, the larger of the two."""
    decided = decision_ns(record, t, bit, when, vdd)
    falls = []
    for name in ("dl", "dlb"):
        line = column(record, f"v(xdut.xslice{bit}.{name})")
        falls.append(measure.value_at(t, line, when) - measure.value_at(t, line, decided))
    return max(falls)


def stored_both_high(record, vdd):
    """Instants of the record at which both stored nodes of an output latch stand above
    half the supply, over every slice."""
    count = 0
    for bit in range(SLICES):
        stored = column(record, f"v(xdut.xslice{bit}.stored)")
        stored_bar = column(record, f"v(xdut.xslice{bit}.stored_b)")
        count += int(np.count_nonzero((stored > vdd / 2) & (stored_bar > vdd / 2)))
    return count


def summary(reads):
    access = [a for read in reads for a in read.access_ns]
    if not access:
        raise measure.MeasureError("no read moved Q, so no access time was measured")
    return {
        "correct_bits": sum(read.correct_bits for read in reads),
        "missing_edges": sum(read.missing_edges for read in reads),
        "max_access_ns": max(access),
        "min_split_mv": min(s for read in reads for s in read.data_line_split_mv),
    }


def kickback(reads):
    """Largest kickback on a high bitline, and the largest share of its split that one took."""
    pairs = [(k, s) for read in reads for k, s in zip(read.kickback_mv, read.bitline_split_mv)]
    if not pairs:
        raise measure.MeasureError("no bitline was recorded, so no kickback was measured")
    if min(s for _, s in pairs) <= 0:
        raise measure.MeasureError("a read had no bitline split at SAE")
    return max(k for k, _ in pairs), max(100 * k / s for k, s in pairs)


def quiet_supply_current_ua(record, clock_edges, cycles):
    """Average supply current between the rising edges that bound the quiet cycles."""
    t = column(record, "time")
    current = -column(record, "i(vsupply)")
    start, stop = clock_edges[cycles.start] * 1e-9, clock_edges[cycles.stop] * 1e-9
    inside = (t >= start) & (t <= stop)
    charge = np.trapezoid(current[inside], t[inside])
    return 1e6 * charge / (t[inside][-1] - t[inside][0])


def writes_moving_q(record, plan, clock_edges, vdd):
    """Write cycles in which any Q output moves by more than a tenth of the supply."""
    cycles = [cycle for cycle, operation in enumerate(plan) if operation.write and cycle > 0]
    return cycles_moving_q(record, cycles, clock_edges, vdd)


def cycles_moving_q(record, cycles, clock_edges, vdd):
    """Cycles of those given in which any Q output moves by more than a tenth of the supply."""
    t = column(record, "time") * 1e9
    moved = 0
    for cycle in cycles:
        edge = clock_edges[cycle]
        window = (t >= edge) & (t <= edge + stimulus.PERIOD_NS)
        for bit in range(SLICES):
            trace = column(record, f"v(q{bit})")[window]
            if trace.max() - trace.min() > 0.1 * vdd:
                moved += 1
                break
    return moved


def _timed_phase(t, enable, start, level):
    """First interval after start in which WLE stands above level."""
    rises = [x for x in measure.crossings(t, enable, level, "rise") if x > start]
    if not rises:
        raise measure.MeasureError(f"WLE did not rise after {start:g} ns")
    falls = [x for x in measure.crossings(t, enable, level, "fall") if x > rises[0]]
    return rises[0], falls[0] if falls else t[-1]


def wrong_selects(record, plan, clock_edges, vdd):
    """Wordlines and column selects other than the addressed ones above a tenth of the
    supply while WLE is high, counted over every cycle."""
    t = column(record, "time") * 1e9
    enable = column(record, "v(xdut.wle)")
    wordlines = [column(record, f"v(xdut.wl{row})") for row in range(stimulus.ROWS)]
    selects = [column(record, f"v(xdut.c{c})") for c in range(stimulus.COLUMNS)]
    level = 0.1 * vdd
    wrong = 0
    for cycle, operation in enumerate(plan):
        start, stop = _timed_phase(t, enable, clock_edges[cycle], level)
        inside = (t >= start) & (t <= stop)
        row, column_address = operation.address >> 2, operation.address & 3
        for index, line in enumerate(wordlines):
            if index != row and line[inside].max() > level:
                wrong += 1
        for index, line in enumerate(selects):
            if index != column_address and line[inside].max() > level:
                wrong += 1
    return wrong


def decode_margin_ns(record, plan, clock_edges, vdd):
    """Least time from the last predecode line crossing mid-rail to WLE rising, over the
    cycles whose inputs are valid only in the setup and hold window."""
    t = column(record, "time") * 1e9
    enable = column(record, "v(xdut.wle)")
    names = [f"v(xdut.{bank}{i})" for bank in ("pa", "pb", "c") for i in range(4)]
    lines = [column(record, name) for name in names]
    half = vdd / 2
    margins = []
    for cycle, operation in enumerate(plan):
        if not operation.narrow_inputs:
            continue
        edge = clock_edges[cycle]
        enable_rise, _ = _timed_phase(t, enable, edge, half)
        start = edge - stimulus.SETUP_NS - stimulus.EDGE_NS
        inside = (t >= start) & (t <= enable_rise)
        settled = [x for line in lines for edge_kind in ("rise", "fall")
                   for x in measure.crossings(t[inside], line[inside], half, edge_kind)]
        if not settled:
            raise measure.MeasureError(f"cycle {cycle}: no predecode line moved after the setup")
        margins.append(enable_rise - max(settled))
    if not margins:
        raise measure.MeasureError("no cycle has inputs narrowed to the setup and hold window")
    return min(margins)
