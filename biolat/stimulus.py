"""Cycle plans and pin stimulus of the BIOLAT macro benches."""

import argparse
from dataclasses import dataclass
from pathlib import Path

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.1
HOLD_NS = 0.3
ROWS = 16
COLUMNS = 4
BITS = 4
WORDS = ROWS * COLUMNS
MASK = (1 << BITS) - 1


@dataclass(frozen=True)
class Operation:
    write: bool
    address: int
    data: int = 0
    droop: bool = False


def rising_edge_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def checkerboard_word(address, inverse=False):
    """Word that puts a physical checkerboard in the array.

    Bit b of column address c lies in column 4b + c, so a cell's parity is
    row + c for every bit of the word.
    """
    row, column = address >> 2, address & 3
    word = MASK if (row + column) % 2 else 0
    return word ^ MASK if inverse else word


def checkerboard_plan():
    plan = [Operation(True, a, checkerboard_word(a)) for a in range(WORDS)]
    plan += [Operation(False, a) for a in range(WORDS)]
    plan += [Operation(True, a, checkerboard_word(a, inverse=True)) for a in range(WORDS)]
    plan += [Operation(False, a) for a in range(WORDS)]
    return plan


def checkerboard_initial():
    """Start from the inverse of the first pattern, so every write flips its cells."""
    return {a: checkerboard_word(a, inverse=True) for a in range(WORDS)}


def read_plan():
    """Alternating writes and reads on near and far words, quiet then drooped.

    The second half repeats the first with inverted data and a supply droop
    on every read.
    """
    steps = [
        (0, 0xA), (0, None),
        (4, 0x5), (4, None),      # row change onto inverse data
        (63, 0xA), (63, None),    # far row
        (62, 0x5), (62, None),
        (5, 0x0), (1, None),      # write, then read the opposite value on the same column
        (1, 0x0), (1, None),
        (8, 0x3), (9, 0xC),       # write, then write the next column of the same row
        (8, None), (9, None),
    ]
    plan = []
    for flip, droop in ((0, False), (MASK, True)):
        for address, data in steps:
            if data is None:
                plan.append(Operation(False, address, droop=droop))
            else:
                plan.append(Operation(True, address, data ^ flip))
    return plan


def read_initial():
    return {a: checkerboard_word(a) for a in range(WORDS)}


QUIET_CYCLES = range(2, 12)


def model_read_plan():
    """A write, then a read of the opposite value on the same column, once each way.

    The first cycle reads word 1 untimed, so that Q has moved once and the macro has
    settled from the bench's start before the timed reads.
    """
    return [
        Operation(False, 1),
        Operation(True, 1, MASK), Operation(False, 5),
        Operation(True, 5, 0x0), Operation(False, 1),
    ]


MODEL_SETTLING_CYCLES = 1


def expected_reads(plan, initial):
    """Word that each read must return, by cycle."""
    memory = dict(initial)
    expected = {}
    for cycle, operation in enumerate(plan):
        if operation.write:
            memory[operation.address] = operation.data
        else:
            expected[cycle] = memory[operation.address]
    return expected


def _pwl(levels):
    """PWL points for a pin that moves 0.3 ns after each rising edge."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            middle = rising_edge_ns(cycle - 1) + HOLD_NS
            points.append((middle - EDGE_NS / 2, levels[cycle - 1]))
            points.append((middle + EDGE_NS / 2, levels[cycle]))
    return points


def _source(name, node, points):
    pairs = [f"{t:.4f}n {{{'vdd' if v else '0'}}}" for t, v in points]
    rows = [" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
    body = "\n+ ".join(rows)
    return f"V{name} {node}_source 0 pwl(\n+ {body})\nR{name} {node}_source {node} 300\n"


def clock_points(cycles):
    points = [(0.0, 0)]
    for cycle in range(cycles):
        edge = rising_edge_ns(cycle)
        points += [(edge - EDGE_NS / 2, 0), (edge + EDGE_NS / 2, 1)]
        fall = edge + PERIOD_NS / 2
        points += [(fall - EDGE_NS / 2, 1), (fall + EDGE_NS / 2, 0)]
    return points


def pin_sources(plan):
    lines = [_source("clk", "clk", clock_points(len(plan)))]
    lines.append(_source("we", "we", _pwl([int(op.write) for op in plan])))
    for bit in range(6):
        lines.append(_source(f"a{bit}", f"a{bit}", _pwl([(op.address >> bit) & 1 for op in plan])))

    data, level = [], 0
    for operation in plan:
        if operation.write:
            level = operation.data
        data.append(level)
    for bit in range(BITS):
        lines.append(_source(f"d{bit}", f"d{bit}", _pwl([(word >> bit) & 1 for word in data])))
    return "".join(lines)


def storage_nodes(row, column):
    cell = f"xdut.xarray.xr{row}c{column}"
    return f"{cell}.q", f"{cell}.qb"


def initial_conditions(initial):
    lines = []
    for address, word in sorted(initial.items()):
        row, column = address >> 2, address & 3
        for bit in range(BITS):
            q, qb = storage_nodes(row, 4 * bit + column)
            one = (word >> bit) & 1
            lines.append(f".ic v({q})={{{'vdd' if one else '0'}}} v({qb})={{{'0' if one else 'vdd'}}}")

    # The output latches start holding Q low. Left free they make the operating
    # point fall back to gmin stepping, which costs minutes on the macro. Their
    # state nodes are nets of the slice, so the names hold in its extraction too.
    for bit in range(BITS):
        slice_name = f"xdut.xslice{bit}"
        lines.append(f".ic v({slice_name}.stored)=0 v({slice_name}.stored_b)={{vdd}}")
    return "\n".join(lines) + "\n"


DROOP_V = 0.1
DROOP_EDGE_NS = 1.0
DROOP_LOW_NS = 2.0


def droop_source(plan):
    """Bench source in series with the supply that droops it on the drooped reads.

    Each falling edge is centred on the time held by node sae_delay_ns (in ns)
    after its clock edge, which the read bench measures in its first read.
    """
    # The B-source pwl extrapolates its end segments, so both ends are flat.
    points = ["-1000, 0"]
    half = DROOP_EDGE_NS / 2
    for cycle, operation in enumerate(plan):
        if operation.droop:
            edge = rising_edge_ns(cycle)
            for offset, level in ((-half, 0), (half, DROOP_V), (half + DROOP_LOW_NS, DROOP_V),
                                  (half + DROOP_LOW_NS + DROOP_EDGE_NS, 0)):
                points.append(f"{edge + offset:.4f}, {level}")
    points.append(f"{rising_edge_ns(len(plan)) + 1000:.4f}, 0")
    rows = [", ".join(points[i:i + 4]) for i in range(0, len(points), 4)]
    return ("Bdroop vdd_source vdd_drooped v = pwl(time*1e9 - v(sae_delay_ns),\n+ "
            + ",\n+ ".join(rows) + ")\n")


def stop_ns(plan):
    return rising_edge_ns(len(plan))


def write_include(path, plan, initial, title):
    text = (
        f"* {title}: pin stimulus and array state, generated by biolat.stimulus; do not edit\n"
        f".param tstop={stop_ns(plan):.1f}n\n"
        + pin_sources(plan)
        + (droop_source(plan) if any(op.droop for op in plan) else "")
        + initial_conditions(initial)
    )
    Path(path).write_text(text)


def main():
    parser = argparse.ArgumentParser(description="Write the macro benches' stimulus includes.")
    parser.add_argument("--out", default="benches", type=Path)
    arguments = parser.parse_args()
    write_include(arguments.out / "checkerboard_stimulus.spice", checkerboard_plan(),
                  checkerboard_initial(), "checkerboard")
    write_include(arguments.out / "read_stimulus.spice", read_plan(), read_initial(), "read")
    write_include(arguments.out / "model_read_stimulus.spice", model_read_plan(), read_initial(),
                  "model read")


if __name__ == "__main__":
    main()
