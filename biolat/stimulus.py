"""Cycle plans and pin stimulus of the BIOLAT macro benches."""

import argparse
from dataclasses import dataclass, replace
from pathlib import Path

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.1
HOLD_NS = 0.3
SETUP_NS = 1.0
DECOY_SWAP_NS = 6.0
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
    narrow_inputs: bool = False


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

    The second half repeats the first with inverted data, a supply droop on
    every read, and inputs valid only in the setup and hold window.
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
        (9, None),                # the same word read again with no write between
    ]
    plan = []
    for flip, drooped in ((0, False), (MASK, True)):
        for address, data in steps:
            if data is None:
                plan.append(Operation(False, address, droop=drooped, narrow_inputs=drooped))
            else:
                plan.append(Operation(True, address, data ^ flip, narrow_inputs=drooped))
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


def rereads(plan):
    """Read cycles that read the word of the read just before them."""
    return [cycle for cycle in range(1, len(plan))
            if not plan[cycle].write and not plan[cycle - 1].write
            and plan[cycle].address == plan[cycle - 1].address]


def _pwl(levels, narrow):
    """PWL points for a pin that moves 0.3 ns after each rising edge.

    Around a cycle with narrow inputs the pin holds its value only from
    SETUP_NS before to HOLD_NS after the edge. It takes the complement of
    that value right after the hold, and the complement of the next value
    from DECOY_SWAP_NS after the edge until the next setup, so a late capture
    and an early one both read a wrong but legal value.
    """
    timeline = [(0.0, levels[0])]
    for cycle, level in enumerate(levels):
        edge = rising_edge_ns(cycle)
        if cycle + 1 == len(levels):
            if narrow[cycle]:
                timeline.append((edge + HOLD_NS, 1 - level))
            break
        following = levels[cycle + 1]
        if narrow[cycle]:
            timeline.append((edge + HOLD_NS, 1 - level))
            timeline.append((edge + DECOY_SWAP_NS, 1 - following if narrow[cycle + 1] else following))
        else:
            timeline.append((edge + HOLD_NS, 1 - following if narrow[cycle + 1] else following))
        if narrow[cycle + 1]:
            timeline.append((rising_edge_ns(cycle + 1) - SETUP_NS, following))

    points = [timeline[0]]
    for middle, level in timeline[1:]:
        if level != points[-1][1]:
            points.append((middle - EDGE_NS / 2, points[-1][1]))
            points.append((middle + EDGE_NS / 2, level))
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


def data_levels(plan):
    """The word on D in each cycle: a write's data, held through the reads after it."""
    data, level = [], 0
    for operation in plan:
        if operation.write:
            level = operation.data
        data.append(level)
    return data


def pin_levels(plan):
    """Level of each input pin in each cycle, by pin name."""
    levels = {"we": [int(op.write) for op in plan]}
    for bit in range(6):
        levels[f"a{bit}"] = [(op.address >> bit) & 1 for op in plan]
    for bit in range(BITS):
        levels[f"d{bit}"] = [(word >> bit) & 1 for word in data_levels(plan)]
    return levels


def pin_sources(plan):
    narrow = [op.narrow_inputs for op in plan]
    lines = [_source("clk", "clk", clock_points(len(plan)))]
    for pin, levels in pin_levels(plan).items():
        lines.append(_source(pin, pin, _pwl(levels, narrow)))
    return "".join(lines)


def storage_nodes(row, column):
    cell = f"xdut.xarray.xr{row}c{column}"
    return f"{cell}.q", f"{cell}.qb"


def _levels(pairs):
    return " ".join(f"v({node})={{{'vdd' if high else '0'}}}" for node, high in pairs)


def initial_conditions(plan, initial, output_word=0):
    """Stored states the transient starts from, without an operating point.

    The run starts with CLK low, so the lines stand precharged, the amplifiers
    reset high and the input latches transparent to the first cycle's levels.
    Every slice node named here is labelled in the drawn slice, so the names
    hold in its extraction too.
    """
    lines = [".ic v(vdd)={vdd}"]
    for address, word in sorted(initial.items()):
        row, column = address >> 2, address & 3
        for bit in range(BITS):
            q, qb = storage_nodes(row, 4 * bit + column)
            one = (word >> bit) & 1
            lines.append(f".ic {_levels([(q, one), (qb, not one)])}")

    # precharged bitlines
    for index in range(BITS * COLUMNS):
        lines.append(f".ic {_levels([(f'xdut.bl{index}', 1), (f'xdut.blb{index}', 1)])}")

    # data lines, amplifiers in reset, output latches
    for bit in range(BITS):
        name = f"xdut.xslice{bit}"
        one = (output_word >> bit) & 1
        lines.append(f".ic {_levels([(f'{name}.dl', 1), (f'{name}.dlb', 1), (f'{name}.out', 1), (f'{name}.outb', 1)])}")
        lines.append(f".ic {_levels([(f'{name}.stored', one), (f'{name}.stored_b', not one)])}")

    # input latches, transparent
    for pin, levels in pin_levels(plan).items():
        latch = f"xdut.xlatch_{pin}"
        one = levels[0]
        lines.append(f".ic {_levels([(f'{latch}.data', one), (f'{latch}.data_b', not one)])}")
    return "\n".join(lines) + "\n"


DROOP_V = 0.1
DROOP_EDGE_NS = 1.0
DROOP_LOW_NS = 2.0
SENSE_TIMER_NS = 4.0

WINDOW_NS = 3.0
WINDOW_STEP_PS = 40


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


def sense_timer(plan):
    """Bench integrator that holds the SAE delay of the plan's first read, in ns on 1 F.

    It integrates the time between the CLK and SAE crossings of that read and
    then holds, so the droop source can centre its edges on SAE within one run.
    """
    first = next(cycle for cycle, operation in enumerate(plan) if not operation.write)
    start, stop = rising_edge_ns(first), rising_edge_ns(first) + SENSE_TIMER_NS
    return (f"Bsae_timer 0 sae_delay_ns i = (time > {start:.4f}e-9 && time < {stop:.4f}e-9"
            " && v(clk) > {vdd/2} && v(xdut.sae) < {vdd/2}) ? 1e9 : 0\n"
            "Csae_timer sae_delay_ns 0 1\n"
            "Rsae_timer sae_delay_ns 0 1e12\n")


def window_source(plan, step_ps):
    """Dummy source whose corners force a time point every step_ps in each read's window.

    The window runs from the rising edge past the slowest corner's Q edge, so
    the SAE and Q crossings and the splits at SAE are resolved, while the
    rest of each cycle keeps the deck's coarse step limit.
    """
    points, level = [], 0
    for cycle, operation in enumerate(plan):
        if operation.write:
            continue
        edge = rising_edge_ns(cycle)
        for step in range(int(round(1e3 * WINDOW_NS / step_ps)) + 1):
            points.append(f"{edge + 1e-3 * step_ps * step:.4f}n {level}m")
            level = 1 - level
    rows = [" ".join(points[i:i + 8]) for i in range(0, len(points), 8)]
    return "Vwindow window 0 pwl(\n+ " + "\n+ ".join(rows) + ")\nRwindow window 0 1meg\n"


def stop_ns(plan):
    return rising_edge_ns(len(plan))


def write_include(path, plan, initial, title, window_step_ps=None, output_word=0, droop=None):
    """Write a bench's stimulus include. The droop source and its timer come with any
    drooped cycle, or always where droop is True."""
    if droop is None:
        droop = any(op.droop for op in plan)
    text = (
        f"* {title}: pin stimulus and stored states, generated by biolat.stimulus; do not edit\n"
        f".param tstop={stop_ns(plan):.1f}n\n"
        + pin_sources(plan)
        + (sense_timer(plan) + droop_source(plan) if droop else "")
        + (window_source(plan, window_step_ps) if window_step_ps else "")
        + initial_conditions(plan, initial, output_word)
    )
    Path(path).write_text(text)


SLOWEST_READ_CYCLE = 31
SLOWEST_READ_CYCLES = {"tt": 31, "ss": 31, "ff": 5, "sf": 31, "fs": 31}


def slowest_read_cycle(corner):
    """Cycle of the read bench's slowest read at a corner, or the default where none was found."""
    return SLOWEST_READ_CYCLES.get(corner, SLOWEST_READ_CYCLE)


def slowest_stimulus_name(cycle):
    return f"model_slowest_cycle{cycle}_stimulus.spice"


@dataclass(frozen=True)
class Rerun:
    plan: list
    initial: dict
    output_word: int
    first_cycle: int


def rerun_plan(plan, initial, cycle):
    """One read of a plan again, from the read before it, with the stored states there.

    The read before is made quiet, so that the sense timer measures SAE in it and
    Q moves once before the read that counts. The writes between and that read
    keep their droop and narrow inputs. The output latches start at the word
    read before the rerun's first cycle, or low where the plan has no read there.
    """
    if not isinstance(cycle, int) or not 0 <= cycle < len(plan) or plan[cycle].write:
        raise ValueError(f"cycle {cycle!r} is not a read of the plan")
    earlier = [c for c in range(cycle) if not plan[c].write]
    first = earlier[-1] if earlier else 0
    try:
        read_before = expected_reads(plan[:first], initial)
        memory = dict(initial)
        for operation in plan[:first]:
            if operation.write:
                memory[operation.address] = operation.data
        expected_reads(plan[first:cycle + 1], memory)
    except KeyError as missing:
        raise ValueError(f"word {missing} has no stored state") from None

    cycles = list(plan[first:cycle + 1])
    if earlier:
        cycles[0] = replace(cycles[0], droop=False)
    output_word = read_before[max(read_before)] if read_before else 0
    return Rerun(cycles, memory, output_word, first)


def write_rerun_include(path, rerun, title, window_step_ps):
    """Include of a rerun, with the droop source present even where no cycle droops,
    since its deck puts that source in series with the supply."""
    write_include(path, rerun.plan, rerun.initial, title, window_step_ps, rerun.output_word, droop=True)


def main():
    parser = argparse.ArgumentParser(description="Write the macro benches' stimulus includes.")
    parser.add_argument("--out", default="benches", type=Path)
    parser.add_argument("--window-step-ps", default=WINDOW_STEP_PS, type=float,
                        help="time step forced in each read's window of the read bench")
    arguments = parser.parse_args()
    write_include(arguments.out / "checkerboard_stimulus.spice", checkerboard_plan(),
                  checkerboard_initial(), "checkerboard")
    write_include(arguments.out / "read_stimulus.spice", read_plan(), read_initial(), "read",
                  arguments.window_step_ps)
    write_include(arguments.out / "model_read_stimulus.spice", model_read_plan(), read_initial(),
                  "model read")
    for cycle in sorted({SLOWEST_READ_CYCLE, *SLOWEST_READ_CYCLES.values()}):
        write_rerun_include(arguments.out / slowest_stimulus_name(cycle),
                            rerun_plan(read_plan(), read_initial(), cycle),
                            f"read bench cycle {cycle} from the read before it", arguments.window_step_ps)


if __name__ == "__main__":
    main()
