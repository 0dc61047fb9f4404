import numpy as np
import pytest

from biolat import energy, stimulus
from biolat.measure import MeasureError
from biolat.stimulus import Operation

VDD = 1.8

INVERTER_CHAIN = """chain of two inverters
.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.5 as=0.5 pd=3 ps=3 ; twice the NMOS
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15 ad=0.25 as=0.25 pd=2 ps=2
.ends
* first stage drives the second and a wire
x1 in mid vdd 0 inverter
x2 mid out vdd 0 inverter
cwire mid 0 3f
cload out 0 10f
vsupply vdd 0 1.8
.control
c_not_a_capacitor
.endc
"""

# Round unit loads, so that every net's load is a sum of whole femtofarads.
LOADS = energy.DeviceLoads(
    gate_edge={"n": 1e-15, "p": 1e-15}, gate_area={"n": 0.0, "p": 0.0},
    drain_area={"n": 4e-15, "p": 2e-15}, drain_perimeter={"n": 0.0, "p": 0.0},
    drain_width={"n": 1e-15, "p": 1e-15})


def test_rises_of_two_full_swings():
    y = np.array([0.0, 1.8, 0.0, 1.8])
    assert energy.rises(y) == pytest.approx(3.6)


def test_rises_start_from_the_first_low_point():
    y = np.array([1.8, 0.9, 0.0, 0.6, 1.8, 1.8])
    assert energy.rises(y) == pytest.approx(1.8)


def test_ripple_under_the_hysteresis_is_not_a_swing():
    t = np.linspace(0, 1, 1001)
    ripple = 0.004 * np.sin(2 * np.pi * 50 * t)
    assert energy.rises(1.8 + ripple) == pytest.approx(0.0, abs=1e-12)
    ramp = np.clip(3 * t - 1, 0, 1.8) + ripple
    assert energy.rises(ramp) == pytest.approx(1.8, abs=0.01)


def test_a_rise_cut_by_a_fall_above_the_hysteresis_counts_both_parts():
    y = np.array([0.0, 1.0, 0.5, 1.8])
    assert energy.rises(y) == pytest.approx(2.3)


def test_rises_need_two_samples():
    with pytest.raises(MeasureError):
        energy.rises(np.array([1.0]))


def test_average_of_a_square_wave():
    t = np.array([0.0, 1.0, 1.0, 2.0, 2.0, 4.0])
    y = np.array([3.0, 3.0, 1.0, 1.0, 0.0, 0.0])
    assert energy.average(t, y, 0.0, 2.0) == pytest.approx(2.0)
    assert energy.average(t, y, 0.0, 4.0) == pytest.approx(1.0)


def test_average_needs_samples_in_the_window():
    t = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        energy.average(t, t, 1.2, 1.8)


@pytest.mark.parametrize("text, value", [("5.0f", 5e-15), ("2.0359e-16", 2.0359e-16), ("20fF", 2e-14),
                                         ("1meg", 1e6), ("0.42", 0.42), (".5u", 5e-7), ("3M", 3e-3)])
def test_spice_numbers(text, value):
    assert energy.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{vdd}", "f5", "", "1..2"])
def test_a_spice_number_that_is_not_one_fails(text):
    with pytest.raises(MeasureError):
        energy.spice_number(text)


def test_loads_of_a_flattened_inverter_chain():
    nets = energy.flatten(energy.parse_netlist([INVERTER_CHAIN]))
    # mid: two drains (4 x 0.25 + 1 and 2 x 0.5 + 2), two gates (1 + 2) and 3 fF of wire
    assert energy.capacitance(nets, LOADS, "mid") == pytest.approx((3e-15, 8e-15))
    assert energy.capacitance(nets, LOADS, "out") == pytest.approx((10e-15, 5e-15))
    assert energy.capacitance(nets, LOADS, "in") == pytest.approx((0.0, 3e-15))
    assert sorted(n for n in nets if n not in ("0", "vdd")) == ["in", "mid", "out"]


def test_inner_nets_take_the_instance_path():
    text = INVERTER_CHAIN.replace("x1 in mid vdd 0 inverter", "x1 in mid vdd 0 buffer") + """
.subckt buffer a y vdd vss
xfirst a inner vdd vss inverter
xsecond inner y vdd vss inverter
.ends
"""
    nets = energy.flatten(energy.parse_netlist([text]))
    assert energy.capacitance(nets, LOADS, "x1.inner") == pytest.approx((0.0, 8e-15))


def test_a_net_missing_from_the_netlist_fails():
    nets = energy.flatten(energy.parse_netlist([INVERTER_CHAIN]))
    with pytest.raises(MeasureError):
        energy.capacitance(nets, LOADS, "x1.nowhere")


@pytest.mark.parametrize("line", [
    "xbad y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "xbad y a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.25 as=0.25 pd=2 ps=2",
    "xbad y a vss vss sky130_fd_pr__res_generic_po w=1 l=0.15 ad=0.25 as=0.25 pd=2 ps=2",
    "cbad y",
    "cbad y 0 {cload}",
    "xbad a b inverter m=2",
])
def test_an_unparsed_line_fails(line):
    with pytest.raises(MeasureError):
        energy.parse_netlist([INVERTER_CHAIN + line + "\n"])


def test_an_instance_of_an_unknown_subcircuit_fails():
    with pytest.raises(MeasureError):
        energy.flatten(energy.parse_netlist([INVERTER_CHAIN + "x3 out far vdd 0 nand2\n"]))


def ramp_record(loads_f):
    """Ramps of the bench's load devices from 1 to 2 ns, each source feeding the given load."""
    t = np.linspace(0, 4e-9, 401)
    rise = np.clip(t - 1e-9, 0, 1e-9) / 1e-9 * VDD
    slope = np.where((t > 1e-9) & (t < 2e-9), VDD / 1e-9, 0.0)
    record = {"time": t}
    for node, load in loads_f.items():
        falling = node.split("_")[1] == "p"
        record[node] = VDD - rise if falling else rise
        # The source's branch current flows out of its positive node while it charges the load.
        record[f"v{node}#branch"] = load * slope if falling else -load * slope
    return record


def unit_ramps(edge, area, junction, perimeter, width):
    loads = {}
    for kind in ("n", "p"):
        for key, length in energy.GATE_LENGTHS.items():
            loads[f"gate_{kind}_{key}"] = edge[kind] + area[kind] * length
        for key, (drain_area, drain_perimeter) in energy.DRAINS.items():
            loads[f"drain_{kind}_{key}"] = (drain_area * junction[kind] + drain_perimeter * perimeter[kind]
                                            + energy.DRAIN_WIDTH * width[kind])
    return loads


def test_unit_loads_from_the_ramps():
    edge, area = {"n": 0.4e-15, "p": 0.5e-15}, {"n": 6e-15, "p": 4e-15}
    junction, perimeter, width = {"n": 1e-15, "p": 0.6e-15}, {"n": 0.05e-15, "p": 0.08e-15}, {"n": 0.3e-15, "p": 0.2e-15}
    record = ramp_record(unit_ramps(edge, area, junction, perimeter, width))
    loads = energy.device_loads(record, 0.0, 4e-9)
    for found, wanted in ((loads.gate_edge, edge), (loads.gate_area, area), (loads.drain_area, junction),
                          (loads.drain_perimeter, perimeter), (loads.drain_width, width)):
        assert found == pytest.approx(wanted, rel=1e-6)
    assert loads.gate("n", 2.0, 0.5) == pytest.approx(2 * (0.4e-15 + 3e-15))


def test_unit_loads_without_a_ramp_column_fail():
    record = ramp_record({"gate_n_l0p15": 1e-15})
    with pytest.raises(MeasureError):
        energy.device_loads(record, 0.0, 4e-9)


def test_a_ramp_that_did_not_swing_fails():
    record = ramp_record({"gate_n_l0p15": 1e-15})
    record["gate_n_l0p15"] = np.zeros_like(record["time"])
    with pytest.raises(MeasureError):
        energy.ramp_capacitance(record, "gate_n_l0p15", 0.0, 4e-9)


def pin_record(currents_a, supply_a):
    t = np.linspace(0, 10e-9, 11)
    record = {"time": t, "vsupply#branch": np.full_like(t, -supply_a)}
    for group in energy.GROUPS:
        record[f"v{group}#branch"] = np.full_like(t, currents_a.get(group, 0.0))
    return record


def test_pins_against_the_supply():
    record = pin_record({"control": 80e-6, "slice0": 30e-6}, 110e-6)
    total, pins = energy.pin_currents(record, 0.0, 10e-9)
    assert total == pytest.approx(110.0)
    assert pins["control"] == pytest.approx(80.0) and pins["array"] == pytest.approx(0.0)
    energy.check_pins(total, pins)
    with pytest.raises(MeasureError):
        energy.check_pins(total + 0.5, pins)


def test_a_missing_pin_fails():
    record = pin_record({}, 0.0)
    del record["vwordlines#branch"]
    with pytest.raises(MeasureError):
        energy.pin_currents(record, 0.0, 10e-9)


def test_bitline_cycles_split_by_operation_and_selection():
    line = energy.Line("slices", "", [], "", "read", "selected")
    read = Operation(False, 6)
    assert energy.counts(read, line, "xdut.bl2")
    assert energy.counts(read, line, "xdut.blb14")
    assert not energy.counts(read, line, "xdut.bl3")
    assert not energy.counts(Operation(True, 6, 0), line, "xdut.bl2")
    half = energy.Line("slices", "", [], "", "read", "half-selected")
    assert energy.counts(read, half, "xdut.bl3") and not energy.counts(read, half, "xdut.bl6")
    with pytest.raises(MeasureError):
        energy.counts(read, line, "xdut.xslice0.dl")


def test_flips_follow_the_plan():
    plan = [Operation(True, 0, 0b0011), Operation(False, 0), Operation(True, 0, 0b0110), Operation(True, 5, 0)]
    flips = energy.flipped_cells(plan, {0: 0b0001, 5: 0}, range(1, 4))
    # word 0 goes from 0011 to 0110: bit 0 falls and bit 2 rises; word 5 stays at 0
    assert flips == [stimulus.storage_nodes(0, 0)[1], stimulus.storage_nodes(0, 8)[0]]


def test_sense_nodes_under_either_naming():
    nets = {"xdut.xslice0.xsense_inner_l": None, "xdut.xslice1.xsense.tail": None, "xdut.xslice0.dl": None,
            "xdut.xslice0.xsensed": None}
    assert energy.sense_nodes(nets) == ["xdut.xslice0.xsense_inner_l", "xdut.xslice1.xsense.tail"]
    with pytest.raises(MeasureError):
        energy.sense_nodes({"xdut.xslice0.dl": None})


PLAN = [Operation(True, 0, 0xF), Operation(False, 0), Operation(True, 5, 0x3), Operation(False, 6)]
EDGES_S = [5e-9, 15e-9, 25e-9, 35e-9, 45e-9]
WIRE_F = 2e-15


def macro_record():
    """Every line of the budget falls and recharges once a cycle, 1 ns after each edge."""
    t = np.linspace(0, 50e-9, 5001)
    phase = (t - 5e-9) % 10e-9
    swing = np.where((t > 5e-9) & (phase > 1e-9) & (phase < 4e-9), 0.0, VDD)
    record = {"time": t}
    for line in energy.lines_of_blocks():
        for node in line.nets:
            record[node] = swing
    return record


def macro_nets():
    nodes = [node for line in energy.lines_of_blocks() for node in line.nets]
    nodes += ["xdut.xslice0.xsense_inner_l", "xdut.xslice3.xsense_tail"]
    nodes += [node for address in (0, 5) for column in range(16) for node in stimulus.storage_nodes(address >> 2, column)]
    return {node: energy.Net(wire_f=WIRE_F) for node in nodes}


def test_budget_of_lines_that_swing_once_a_cycle():
    budgets = energy.budget(macro_record(), macro_nets(), LOADS, PLAN, {0: 0, 5: 0}, VDD, EDGES_S, range(0, 4))
    found = {item.line.label: item for item in budgets}
    per_pair_ua = 1e6 * WIRE_F * VDD / 40e-9

    # two reads and two writes, each selecting 8 of the 32 bitlines
    assert found["bitlines, reads, selected columns"].current_ua == pytest.approx(16 * per_pair_ua, rel=1e-3)
    assert found["bitlines, reads, half-selected columns"].current_ua == pytest.approx(48 * per_pair_ua, rel=1e-3)
    assert found["bitlines, writes, selected columns"].current_ua == pytest.approx(16 * per_pair_ua, rel=1e-3)
    assert found["data lines DL, DLB, writes"].current_ua == pytest.approx(16 * per_pair_ua, rel=1e-3)
    assert found["PCH_B"].current_ua == pytest.approx(4 * per_pair_ua, rel=1e-3)
    assert found["wordlines WL"].current_ua == pytest.approx(64 * per_pair_ua, rel=1e-3)
    assert found["PCH_B"].rise_v == pytest.approx(VDD, rel=1e-3)

    # four bits flip in the first write and two in the second; two inner nodes, two reads
    assert found["cell nodes that writes flip"].current_ua == pytest.approx(6 * per_pair_ua)
    assert found["amplifier inner nodes"].current_ua == pytest.approx(4 * per_pair_ua)


def test_budget_without_a_line_in_the_record_fails():
    record = macro_record()
    del record["xdut.xslice2.wblb"]
    with pytest.raises(MeasureError):
        energy.budget(record, macro_nets(), LOADS, PLAN, {0: 0, 5: 0}, VDD, EDGES_S, range(0, 4))


def test_budget_without_a_line_in_the_netlist_fails():
    nets = macro_nets()
    del nets["xdut.xcontrol.chain5"]
    with pytest.raises(MeasureError):
        energy.budget(macro_record(), nets, LOADS, PLAN, {0: 0, 5: 0}, VDD, EDGES_S, range(0, 4))
