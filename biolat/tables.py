"""Sizing tables for BIOLAT from ngspice sweeps of the kit's core devices."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

CORNERS = {
    "tt": {"vdd": 1.80, "temp": 25, "rc": "nom", "rescap": "res_typical__cap_typical"},
    "fs": {"vdd": 1.62, "temp": 105, "rc": "high", "rescap": "res_high__cap_high"},
}

LENGTHS_UM = (0.15, 0.5)
SWEEP_WIDTH_UM = 1.0
SWEEP_STEP_V = 0.005
SUPPLY_V = 1.8
DRAIN_V = 0.9

INVERTER = {"wn": 0.42, "wp": 0.84, "l": 0.15}
FANOUTS = (1, 2, 4, 8, 16)
EDGE_S = 100e-12

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class TableError(RuntimeError):
    pass


def model_header(corner):
    setting = CORNERS[corner]
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    files = [
        f"continuous/parameters_fet_{corner}.spice",
        f"continuous/parameters_res_{setting['rc']}.spice",
        f"continuous/parameters_cap_{setting['rc']}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{corner}.spice",
        f"corners/{corner}/specialized_cells.spice",
        f"rescap/{setting['rescap']}.spice",
        f"rescap/{setting['rescap']}__lin.spice",
    ]
    lines += [f".include {KIT / name}" for name in files]
    lines.append(f".temp {setting['temp']}")
    return "\n".join(lines)


def diffusion(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def run_ngspice(workdir, name, deck):
    folder = Path(workdir) / name
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = re.findall(r"^\s*error.*$", log, re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise TableError(f"ngspice run {name} failed: {detail}")
    return folder, log


# gm/ID sweep

def gmid_deck(device):
    model = f"sky130_fd_pr__{device}"
    # The pfet is swept with its source and body at ground and negative gate and drain, so one deck form serves both.
    sign = -1 if device.startswith("pfet") else 1
    lines = [f"gm/ID sweep of {model}", model_header("tt")]
    lines.append("Vgate gate 0 0")
    lines.append(f"Vdrain drain 0 {sign * DRAIN_V}")
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"Vsource{index} 0 source{index} 0")
        lines.append(
            f"XM{index} drain gate source{index} 0 {model} w={SWEEP_WIDTH_UM} l={length} "
            + diffusion(SWEEP_WIDTH_UM)
        )
    vectors = " ".join(f"i(vsource{index})" for index in range(len(LENGTHS_UM)))
    lines += [
        ".control",
        "set num_threads=1",
        f"dc Vgate 0 {sign * SUPPLY_V} {sign * SWEEP_STEP_V}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_columns(path, count):
    rows = []
    with open(path) as handle:
        next(handle)
        for line in handle:
            values = [float(field) for field in line.split()]
            if len(values) != count:
                raise TableError(f"{path}: expected {count} columns, found {len(values)}")
            rows.append(values)
    if not rows:
        raise TableError(f"{path} holds no data")
    return rows


def gm_over_id(vgs, current):
    log_current = [math.log(value) for value in current]
    last = len(vgs) - 1
    slopes = []
    for k in range(len(vgs)):
        low, high = max(k - 1, 0), min(k + 1, last)
        slopes.append((log_current[high] - log_current[low]) / (vgs[high] - vgs[low]))
    return slopes


def specific_current(vgs, current, ratio):
    # Ispec is half the current where gm/ID has fallen to half its weak-inversion peak,
    # because the EKV interpolation gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)) gives IC = 2 there.
    peak_index = max(range(len(ratio)), key=ratio.__getitem__)
    half = 0.5 * ratio[peak_index]
    for k in range(peak_index, len(ratio) - 1):
        if ratio[k] >= half > ratio[k + 1]:
            fraction = (ratio[k] - half) / (ratio[k] - ratio[k + 1])
            log_current = math.log(current[k]) + fraction * (math.log(current[k + 1]) - math.log(current[k]))
            return 0.5 * math.exp(log_current)
    raise TableError(f"gm/ID never falls to half its peak of {ratio[peak_index]:.1f} /V")


def gmid_table(workdir, device):
    folder, _ = run_ngspice(workdir, f"gmid_{device}", gmid_deck(device))
    data = read_columns(folder / "sweep.txt", 1 + len(LENGTHS_UM))
    vgs = [abs(row[0]) for row in data]
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        current = [abs(row[1 + index]) for row in data]
        if min(current) <= 0.0:
            raise TableError(f"{device} l={length}: zero drain current in the sweep")
        ratio = gm_over_id(vgs, current)
        # The short pfet has a subthreshold hump, so its gm/ID peaks at VGS = 0 on the table's range
        # and its inversion level is only indicative there.
        ispec = specific_current(vgs, current, ratio)
        for v, i, g in zip(vgs, current, ratio):
            rows.append((length, v, i / SWEEP_WIDTH_UM * 1e6, g, i / ispec))
    return rows


def write_gmid(path, device, rows):
    header = (
        f"# generated by biolat.tables from ngspice sweeps of sky130_fd_pr__{device}, tt, 25 C, "
        f"W {SWEEP_WIDTH_UM:g} um, |VDS| {DRAIN_V:g} V, magnitudes for the pfet\n"
        "# inversion_level is ID over Ispec, with Ispec half the current at which gm/ID is half its weak-inversion peak\n"
        "l_um,vgs_v,id_per_w_ua_per_um,gm_over_id_per_v,inversion_level\n"
    )
    with open(path, "w") as handle:
        handle.write(header)
        for length, vgs, density, ratio, level in rows:
            handle.write(f"{length:g},{vgs:.3f},{density:.6g},{ratio:.5g},{level:.5g}\n")


# inverter delay

def inverter_deck(corner):
    setting = CORNERS[corner]
    wn, wp, length = INVERTER["wn"], INVERTER["wp"], INVERTER["l"]

    def inverter(name, node_in, node_out):
        return (
            f"X{name}n {node_out} {node_in} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={length} {diffusion(wn)}\n"
            f"X{name}p {node_out} {node_in} vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={length} {diffusion(wp)}"
        )

    vdd = setting["vdd"]
    rise_start, fall_start = 0.2e-9, 1.5e-9
    lines = [f"inverter fan-out delay at {corner}", model_header(corner)]
    lines.append(f"Vsupply vdd 0 {vdd}")
    lines.append(
        f"Vin in 0 PWL(0 0 {rise_start:.4g} 0 {rise_start + EDGE_S:.4g} {vdd} "
        f"{fall_start:.4g} {vdd} {fall_start + EDGE_S:.4g} 0)"
    )
    for fanout in FANOUTS:
        lines.append(inverter(f"drive{fanout}_", "in", f"out{fanout}"))
        for copy in range(fanout):
            lines.append(inverter(f"load{fanout}_{copy}_", f"out{fanout}", f"load{fanout}_{copy}"))
    saves = " ".join(["v(in)"] + [f"v(out{fanout})" for fanout in FANOUTS])
    lines += [
        ".control",
        "set num_threads=1",
        f"save {saves}",
        "tran 1p 2.8n",
        f"let vh = {vdd / 2}",
    ]
    for fanout in FANOUTS:
        lines += [
            f"meas tran fall{fanout} trig v(in) val=vh rise=1 targ v(out{fanout}) val=vh fall=1",
            f"meas tran rise{fanout} trig v(in) val=vh fall=1 targ v(out{fanout}) val=vh rise=1",
            f"let delay{fanout} = 0.5*(fall{fanout} + rise{fanout})*1e12",
            f'echo "delay fanout {fanout} = $&delay{fanout}"',
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_table(workdir, corner):
    _, log = run_ngspice(workdir, f"inverter_{corner}", inverter_deck(corner))
    found = dict(
        (int(fanout), float(value))
        for fanout, value in re.findall(r"^delay fanout (\d+) = (\S+)\s*$", log, re.MULTILINE)
    )
    rows = []
    for fanout in FANOUTS:
        delay = found.get(fanout)
        if delay is None or not math.isfinite(delay) or delay <= 0.0:
            raise TableError(f"no inverter delay for fan-out {fanout} at {corner}")
        rows.append((corner, fanout, delay))
    return rows


def write_inverter(path, rows):
    wn, wp, length = INVERTER["wn"], INVERTER["wp"], INVERTER["l"]
    corners = ", ".join(f"{name} {CORNERS[name]['vdd']:.2f} V {CORNERS[name]['temp']} C" for name in CORNERS)
    header = (
        f"# generated by biolat.tables, inverter nfet {wn}/{length} and pfet {wp}/{length} driving copies of itself, "
        f"mean of 50 % rise and fall delays with {EDGE_S * 1e12:.0f} ps input edges, {corners}\n"
        "corner,fanout,delay_ps\n"
    )
    with open(path, "w") as handle:
        handle.write(header)
        for corner, fanout, delay in rows:
            handle.write(f"{corner},{fanout},{delay:.2f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m biolat.tables")
    parser.add_argument("--out", default="build/tables", help="output folder")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # Two ngspice runs at a time, one thread each.
    with tempfile.TemporaryDirectory(prefix="biolat-tables-") as workdir:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {
                "nfet_01v8": pool.submit(gmid_table, workdir, "nfet_01v8"),
                "pfet_01v8": pool.submit(gmid_table, workdir, "pfet_01v8"),
            }
            inverter_jobs = [pool.submit(inverter_table, workdir, corner) for corner in CORNERS]
            try:
                gmid = {device: job.result() for device, job in jobs.items()}
                delays = [row for job in inverter_jobs for row in job.result()]
            except TableError as error:
                print(f"biolat.tables: {error}", file=sys.stderr)
                return 1

    for device, rows in gmid.items():
        write_gmid(out / f"gmid_{device}.csv", device, rows)
    write_inverter(out / "inverter_delay.csv", delays)
    for device, rows in gmid.items():
        ratios = [row[3] for row in rows]
        print(f"gmid_{device}.csv: gm/ID {min(ratios):.1f} to {max(ratios):.1f} /V")
    for corner, fanout, delay in delays:
        if fanout == 4:
            print(f"inverter_delay.csv: FO4 {delay:.1f} ps at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
