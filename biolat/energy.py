"""Supply current of the energy bench by block group, beside C times swing of the lines
that each group recharges, over the read bench's quiet cycles."""

import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from biolat import macro, measure, netlist, stimulus
from biolat.measure import MeasureError
from biolat.postrun import report

RECORD = "energy.txt"
NETLIST = "run.sp"
TABLE = "energy_table.md"
GROUPS = netlist.SUPPLY_GROUPS
SLICE_GROUPS = tuple(g for g in GROUPS if g.startswith("slice"))
BLOCKS = ("latches", "control", "predecoders", "wordlines", "array", "slices")
LATCH_PINS = [f"a{i}" for i in range(6)] + ["we"] + [f"d{i}" for i in range(stimulus.BITS)]
SENSE_INSTANCE = "xsense"

# A reversal under this is taken for coupling or solver ripple and is not a swing.
HYSTERESIS_V = 0.01

# The pins and the single supply source see the same charge, so only rounding parts them.
PIN_SUM_TOLERANCE_UA = 0.1

GATE_LENGTHS = {"l0p15": 0.15, "l0p5": 0.5, "l1": 1.0}
DRAINS = {"base": (0.5, 2.0), "area": (2.0, 2.0), "perimeter": (0.5, 8.0)}
DRAIN_WIDTH = 1.0

# The load ramps end well before the first clock edge.
LOAD_MARGIN_S = 1e-9


# swings

def rises(y, hysteresis=HYSTERESIS_V):
    """Sum of the rises of y from each low point to the high point after it.

    A reversal smaller than the hysteresis neither ends a rise nor starts one.
    """
    y = np.asarray(y, dtype=float)
    if len(y) < 2:
        raise MeasureError("a swing needs at least two samples")
    total = 0.0
    low = high = y[0]
    direction = 0
    for value in y[1:]:
        if direction >= 0:
            if value > high:
                high = value
                if direction == 0 and high - low >= hysteresis:
                    direction = 1
            elif high - value >= hysteresis:
                if direction > 0:
                    total += high - low
                direction, low = -1, value
            elif direction == 0 and value < low:
                low = value
        else:
            if value < low:
                low = value
            elif value - low >= hysteresis:
                direction, high = 1, value
    if direction > 0:
        total += high - low
    return total


def window(t, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples from {start:g} to {stop:g}")
    return inside


def average(t, y, start, stop):
    """Mean of y from start to stop, as the read bench averages its supply current."""
    inside = window(t, start, stop)
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


# netlist

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(text):
    found = _NUMBER.match(text.lower())
    if not found:
        raise MeasureError(f"not a SPICE number: {text}")
    return float(found.group(1)) * _SCALE.get(found.group(2), 1.0)


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"a continuation opens the file: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


@dataclass
class Device:
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float


@dataclass
class Circuit:
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def _device(tokens, line):
    nodes = [t for t in tokens[1:] if "=" not in t]
    params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
    model = nodes[-1]
    kind = "n" if "nfet" in model else "p" if "pfet" in model else None
    if kind is None or len(nodes) != 5:
        raise MeasureError(f"unparsed device: {line}")
    try:
        values = {key: spice_number(params[key]) for key in ("w", "l", "ad", "pd", "as", "ps")}
    except KeyError as missing:
        raise MeasureError(f"device without {missing}: {line}") from None
    return Device(kind, nodes[0], nodes[1], nodes[2], values["w"], values["l"],
                  values["ad"], values["pd"], values["as"], values["ps"])


def parse_netlist(texts):
    """Subcircuits and top level of a deck and the files it includes: MOS devices of the
    kit, instances and capacitors. The deck's first line is its title. Sources, resistors
    and dot lines other than .subckt are passed over."""
    circuits = {"": Circuit([])}
    current = circuits[""]
    in_control = False
    for number, text in enumerate(texts):
        lines = logical_lines(text.split("\n", 1)[1] if number == 0 and "\n" in text else text)
        for line in lines:
            tokens = line.split()
            word = tokens[0]
            if word == ".control":
                in_control = True
            elif word == ".endc":
                in_control = False
            elif in_control:
                continue
            elif word == ".subckt":
                current = circuits[tokens[1]] = Circuit(tokens[2:])
            elif word == ".ends":
                current = circuits[""]
            elif word.startswith("x"):
                model = [t for t in tokens if "=" not in t][-1]
                if model.startswith("sky130_fd_pr__"):
                    current.devices.append(_device(tokens, line))
                elif any("=" in t for t in tokens):
                    raise MeasureError(f"instance parameters are not read: {line}")
                else:
                    current.instances.append((word, tokens[1:-1], model))
            elif word.startswith("c"):
                if len(tokens) < 4:
                    raise MeasureError(f"unparsed capacitor: {line}")
                current.capacitors.append((tokens[1], tokens[2], spice_number(tokens[3])))
    return circuits


def read_netlist(folder):
    """The run's deck and every file it includes from its own folder."""
    deck = folder / NETLIST
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    texts = [deck.read_text()]
    for line in logical_lines(texts[0]):
        tokens = line.split()
        if tokens[0] == ".include" and not Path(tokens[1]).is_absolute():
            included = folder / tokens[1]
            if not included.is_file():
                raise MeasureError(f"{included}: no such file")
            texts.append(included.read_text())
    return parse_netlist(texts)


@dataclass
class Net:
    wire_f: float = 0.0
    gates: list = field(default_factory=list)
    terminals: list = field(default_factory=list)


def flatten(circuits):
    """Every net of the top level, by its name in the simulator's record."""
    nets = defaultdict(Net)

    def name(node, prefix, ports):
        if node in ("0", "gnd"):
            return "0"
        if node in ports:
            return ports[node]
        return prefix + node

    def walk(circuit, prefix, ports, depth):
        if depth > 20:
            raise MeasureError("the subcircuits nest more than 20 deep")
        for a, b, farad in circuit.capacitors:
            for node in (a, b):
                nets[name(node, prefix, ports)].wire_f += farad
        for device in circuit.devices:
            gate = name(device.gate, prefix, ports)
            nets[gate].gates.append((device.kind, device.width, device.length))
            nets[name(device.drain, prefix, ports)].terminals.append(
                (device.kind, device.width, device.drain_area, device.drain_perimeter))
            nets[name(device.source, prefix, ports)].terminals.append(
                (device.kind, device.width, device.source_area, device.source_perimeter))
        for instance, nodes, model in circuit.instances:
            if model not in circuits:
                raise MeasureError(f"no subcircuit {model} for {prefix}{instance}")
            child = circuits[model]
            if len(nodes) != len(child.ports):
                raise MeasureError(f"{prefix}{instance} has {len(nodes)} nodes for {len(child.ports)} ports")
            mapped = {port: name(node, prefix, ports) for port, node in zip(child.ports, nodes)}
            walk(child, f"{prefix}{instance}.", mapped, depth + 1)

    walk(circuits[""], "", {}, 0)
    return nets


# device loads

@dataclass
class DeviceLoads:
    """Unit loads in farads: gate per um of width at each length, drain per um2, per um
    of perimeter and per um of width."""
    gate_edge: dict
    gate_area: dict
    drain_area: dict
    drain_perimeter: dict
    drain_width: dict

    def gate(self, kind, width, length):
        return width * (self.gate_edge[kind] + self.gate_area[kind] * length)

    def terminal(self, kind, width, area, perimeter):
        return (area * self.drain_area[kind] + perimeter * self.drain_perimeter[kind]
                + width * self.drain_width[kind])


def ramp_capacitance(record, node, start, stop):
    """Charge that a ramp's source puts on its node, over the node's swing."""
    t = macro.column(record, "time")
    voltage = macro.column(record, node)
    current = macro.column(record, f"v{node}#branch")
    inside = window(t, start, stop)
    swing = voltage[inside][-1] - voltage[inside][0]
    if abs(swing) < 0.5:
        raise MeasureError(f"{node} swung only {swing:.3f} V from {start:g} to {stop:g} s")
    charge = -np.trapezoid(current[inside], t[inside])
    return charge / swing


def device_loads(record, start, stop):
    edge, area, drain_area, drain_perimeter, drain_width = {}, {}, {}, {}, {}
    for kind in ("n", "p"):
        lengths = np.array(list(GATE_LENGTHS.values()))
        per_width = np.array([ramp_capacitance(record, f"gate_{kind}_{key}", start, stop)
                              for key in GATE_LENGTHS])
        area[kind], edge[kind] = np.polyfit(lengths, per_width, 1)
        drains = {key: ramp_capacitance(record, f"drain_{kind}_{key}", start, stop) for key in DRAINS}
        (base_area, base_perimeter), (big_area, _), (_, long_perimeter) = DRAINS.values()
        drain_area[kind] = (drains["area"] - drains["base"]) / (big_area - base_area)
        drain_perimeter[kind] = (drains["perimeter"] - drains["base"]) / (long_perimeter - base_perimeter)
        drain_width[kind] = (drains["base"] - base_area * drain_area[kind]
                             - base_perimeter * drain_perimeter[kind]) / DRAIN_WIDTH
    return DeviceLoads(edge, area, drain_area, drain_perimeter, drain_width)


def capacitance(nets, loads, node):
    """Wire, gate and junction load of a net, in farads, split as (wire, devices)."""
    if node not in nets:
        raise MeasureError(f"the netlist has no net {node}")
    net = nets[node]
    devices = sum(loads.gate(*gate) for gate in net.gates)
    devices += sum(loads.terminal(*terminal) for terminal in net.terminals)
    return net.wire_f, devices


# lines

@dataclass
class Line:
    block: str
    label: str
    nets: list
    source: str
    kind: str = ""
    selection: str = ""
    swing: str = "waveform"


TOP_WIRE = "top wire + devices"
SLICE_WIRE = "top wire + extraction + devices"


def lines_of_blocks():
    bits = range(stimulus.BITS)

    def slice_nets(*names):
        return [f"xdut.xslice{b}.{n}" for b in bits for n in names]

    bitlines = [f"xdut.{side}{c}" for c in range(netlist.COLUMNS) for side in ("bl", "blb")]
    return [
        Line("latches", "latch outputs, Q and QB", [f"xdut.{p}_{s}" for p in LATCH_PINS for s in ("q", "qb")],
             TOP_WIRE),
        Line("latches", "latch enable complements ENB", [f"xdut.xlatch_{p}.enb" for p in LATCH_PINS], "devices"),
        Line("latches", "latch nodes DATA, DATA_B",
             [f"xdut.xlatch_{p}.{n}" for p in LATCH_PINS for n in ("data", "data_b")], "devices"),
        Line("control", "LATCH_EN", ["xdut.latch_en"], TOP_WIRE),
        Line("control", "PCH_B", ["xdut.pch_b"], SLICE_WIRE),
        Line("control", "WLE", ["xdut.wle"], TOP_WIRE),
        Line("control", "WEN", ["xdut.wen"], SLICE_WIRE),
        Line("control", "SAE", ["xdut.sae"], SLICE_WIRE),
        Line("control", "CLOCK_B, CLOCK, LOCAL_B, LOCAL",
             [f"xdut.xcontrol.{n}" for n in ("clock_b", "clock", "local_b", "local")], "devices"),
        Line("control", "delay chain CHAIN1 to CHAIN8", [f"xdut.xcontrol.chain{i}" for i in range(1, 9)], "devices"),
        Line("control", "IDLE, BUSY, WLE_B, WEN_B, SAE_B",
             [f"xdut.xcontrol.{n}" for n in ("idle", "busy", "wle_b", "wen_b", "sae_b")], "devices"),
        Line("predecoders", "row predecode lines PA, PB",
             [f"xdut.{bank}{i}" for bank in ("pa", "pb") for i in range(4)], TOP_WIRE),
        Line("predecoders", "column selects C", [f"xdut.c{i}" for i in range(4)], SLICE_WIRE),
        Line("predecoders", "predecoder nodes P0B to P3B",
             [f"xdut.{d}.p{i}b" for d in ("xcolumn_decode", "xrow_low_decode", "xrow_high_decode") for i in range(4)],
             "devices"),
        Line("wordlines", "wordlines WL", [f"xdut.wl{r}" for r in range(netlist.ROWS)], "array wire + devices"),
        Line("wordlines", "driver nodes WL_B", [f"xdut.xwordline{r}.wl_b" for r in range(netlist.ROWS)], "devices"),
        Line("array", "cell nodes that writes flip", [], "devices", swing="VDD a flip, from the plan"),
        *[Line("slices", f"bitlines, {kind}s, {selection} columns", bitlines,
               "array wire + extraction + devices", kind, selection)
          for kind in ("read", "write") for selection in ("selected", "half-selected")],
        *[Line("slices", f"data lines DL, DLB, {kind}s", slice_nets("dl", "dlb"), "extraction + devices", kind)
          for kind in ("read", "write")],
        Line("slices", "write lines WBL, WBLB", slice_nets("wbl", "wblb"), "extraction + devices"),
        Line("slices", "amplifier outputs OUT, OUTB", slice_nets("out", "outb"), "extraction + devices"),
        Line("slices", "amplifier inner nodes", [], "extraction + devices", swing="VDD each read, not probed"),
        Line("slices", "output latch STORED, STORED_B", slice_nets("stored", "stored_b"), "extraction + devices"),
        Line("slices", "outputs Q", [f"q{b}" for b in bits], "bench load + extraction + devices"),
    ]


def counts(operation, line, node):
    """Whether a cycle's rises on a net belong to the line."""
    if line.kind and line.kind != ("write" if operation.write else "read"):
        return False
    if line.selection:
        found = re.search(r"\.blb?(\d+)$", node)
        if not found:
            raise MeasureError(f"{node} is not a bitline")
        selected = int(found.group(1)) % stimulus.COLUMNS == operation.address & 3
        return selected == (line.selection == "selected")
    return True


def sense_nodes(nets):
    """Nets inside each slice's sense amplifier, under either the schematic's or the
    extraction's naming."""
    found = sorted(n for n in nets if re.match(rf"xdut\.xslice\d+\.{SENSE_INSTANCE}[._]", n))
    if not found:
        raise MeasureError(f"the netlist has no net inside {SENSE_INSTANCE}")
    return found


def flipped_cells(plan, initial, cycles):
    """Storage nodes that rise in the writes of the given cycles."""
    memory = dict(initial)
    nodes = []
    for cycle, operation in enumerate(plan):
        if not operation.write:
            continue
        old, new = memory[operation.address], operation.data
        if cycle in cycles:
            row, column = operation.address >> 2, operation.address & 3
            for bit in range(stimulus.BITS):
                if (old ^ new) >> bit & 1:
                    q, qb = stimulus.storage_nodes(row, 4 * bit + column)
                    nodes.append(q if new >> bit & 1 else qb)
        memory[operation.address] = new
    return nodes


@dataclass
class Budget:
    line: Line
    nets: int
    capacitance_f: float
    wire_f: float
    charge_c: float
    current_ua: float
    rise_v: float


def budget(record, nets, loads, plan, initial, vdd, edges_s, cycles):
    """Charge each line draws from VDD over the cycles, as a mean current.

    A line draws C times each of its rises. Rises are summed on the waveform clipped to
    the rails, since a line that coupling pushes past a rail returns that charge through
    the rail's own device.
    """
    t = macro.column(record, "time")
    duration = edges_s[cycles.stop] - edges_s[cycles.start]
    reads = sum(1 for c in cycles if not plan[c].write)
    results = []
    for line in lines_of_blocks():
        if line.swing.startswith("VDD a flip"):
            swings = [(node, vdd, 1) for node in flipped_cells(plan, initial, cycles)]
        elif line.swing.startswith("VDD each read"):
            swings = [(node, vdd * reads, reads) for node in sense_nodes(nets)]
        else:
            swings = []
            for node in line.nets:
                voltage = np.clip(macro.column(record, node), 0.0, vdd)
                counted = [c for c in cycles if counts(plan[c], line, node)]
                swings.append((node, sum(rises(voltage[window(t, edges_s[c], edges_s[c + 1])])
                                         for c in counted), len(counted)))
        wire = devices = charge = rise = 0.0
        for node, swing, _ in swings:
            w, d = capacitance(nets, loads, node)
            wire, devices, charge, rise = wire + w, devices + d, charge + (w + d) * swing, rise + swing
        pairs = sum(count for _, _, count in swings)
        results.append(Budget(line, len(swings), wire + devices, wire, charge, 1e6 * charge / duration,
                              rise / pairs if pairs else 0.0))
    return results


# pins

def pin_currents(record, start, stop):
    t = macro.column(record, "time")
    total = -average(t, macro.column(record, "vsupply#branch"), start, stop)
    pins = {group: average(t, macro.column(record, f"v{group}#branch"), start, stop) for group in GROUPS}
    return 1e6 * total, {group: 1e6 * current for group, current in pins.items()}


def check_pins(idd_ua, pins):
    """Sum of the pins, which must match the single supply source."""
    total = sum(pins.values())
    if abs(total - idd_ua) > PIN_SUM_TOLERANCE_UA:
        raise MeasureError(f"the pins draw {total:.3f} uA against {idd_ua:.3f} uA from the supply")
    return total


def block_of(group):
    return "slices" if group in SLICE_GROUPS else group


def voltage_view(record):
    """The record under the read bench's column names, v(node), for its judging."""
    view = {name: values for name, values in record.items() if "#" not in name}
    view.update({f"v({name})": values for name, values in record.items() if "#" not in name and name != "time"})
    return view


# tables

def by_block(pins, budgets):
    measured, hand = defaultdict(float), defaultdict(float)
    for group, current in pins.items():
        measured[block_of(group)] += current
    for item in budgets:
        hand[item.line.block] += item.current_ua
    return measured, hand


def table(pins, budgets, idd_ua, loads):
    """The blocks' pins beside their hand budgets, then the budget line by line, in Markdown."""
    measured, hand = by_block(pins, budgets)
    rows = ["| block | measured pin (uA) | C x swing (uA) | residual (uA) |", "|---|---|---|---|"]
    for block in BLOCKS:
        rows.append(f"| {block} | {measured[block]:.2f} | {hand[block]:.2f} | {measured[block] - hand[block]:.2f} |")
        if block == "slices":
            rows += [f"| {group} | {pins[group]:.2f} | | |" for group in SLICE_GROUPS]
    total_pins, total_hand = sum(pins.values()), sum(hand.values())
    rows.append(f"| all pins | {total_pins:.2f} | {total_hand:.2f} | {total_pins - total_hand:.2f} |")
    rows.append(f"| single supply source | {idd_ua:.2f} | | |")

    rows += ["", "| block | line | nets | C a net (fF) | wire a net (fF) | C from | rise a net and cycle (V) "
             "| swing | charge a cycle (fC) | current (uA) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for item in budgets:
        nets = max(item.nets, 1)
        rows.append(
            f"| {item.line.block} | {item.line.label} | {item.nets} | {1e15 * item.capacitance_f / nets:.2f} "
            f"| {1e15 * item.wire_f / nets:.2f} | {item.line.source} | {item.rise_v:.3f} | {item.line.swing} "
            f"| {item.current_ua * stimulus.PERIOD_NS:.1f} | {item.current_ua:.2f} |")
    residual = total_pins - total_hand
    rows.append(f"| all | residual | | | | | | | {residual * stimulus.PERIOD_NS:.1f} | {residual:.2f} |")
    rows.append(f"| all | measured, all pins | | | | | | | {total_pins * stimulus.PERIOD_NS:.1f} | {total_pins:.2f} |")

    rows += ["", "| device load | nfet_01v8 | pfet_01v8 |", "|---|---|---|"]
    for label, values in (("gate, per um of width (fF)", loads.gate_edge),
                          ("gate, per um2 (fF)", loads.gate_area),
                          ("junction, per um2 (fF)", loads.drain_area),
                          ("junction, per um of perimeter (fF)", loads.drain_perimeter),
                          ("drain, per um of width (fF)", loads.drain_width)):
        rows.append(f"| {label} | {1e15 * values['n']:.3f} | {1e15 * values['p']:.3f} |")
    return "\n".join(rows) + "\n"


def figures(folder):
    record = measure.read_columns(folder / RECORD)
    vdd = macro.supply_voltage()
    plan = stimulus.read_plan()
    initial = stimulus.read_initial()
    cycles = stimulus.QUIET_CYCLES

    reads, edges_ns = macro.judge_reads(voltage_view(record), plan, initial, vdd)
    edges_s = [1e-9 * edge for edge in edges_ns] + [1e-9 * (edges_ns[-1] + stimulus.PERIOD_NS)]
    idd_ua, pins = pin_currents(record, edges_s[cycles.start], edges_s[cycles.stop])
    pins_ua = check_pins(idd_ua, pins)

    loads = device_loads(record, 0.0, edges_s[0] - LOAD_MARGIN_S)
    nets = flatten(read_netlist(folder))
    budgets = budget(record, nets, loads, plan, initial, vdd, edges_s, cycles)
    (folder / TABLE).write_text(table(pins, budgets, idd_ua, loads))

    _, hand = by_block(pins, budgets)
    result = {"idd_ua": idd_ua, "pins_ua": pins_ua}
    result.update({f"pin_{group}_ua": current for group, current in pins.items()})
    result.update({f"hand_{block}_ua": hand[block] for block in BLOCKS})
    result["residual_ua"] = pins_ua - sum(hand.values())
    result["correct_bits"] = macro.summary(reads)["correct_bits"]
    result["bitline_ff"] = 1e15 * sum(capacitance(nets, loads, "xdut.bl0"))
    result["data_line_ff"] = 1e15 * sum(capacitance(nets, loads, "xdut.xslice0.dl"))
    return result


if __name__ == "__main__":
    report(figures)
