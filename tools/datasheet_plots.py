#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("kilrow", "kr_sense_slice")
NOT_RUN = "not in this run"
NOT_SET = "–"
EXTRACTED_MARK = "kr_sense_slice, extracted by Magic"
BENCH_KINDS = {"model": "model", "logic": "RTL", "flow": "routed logic"}
DPI = 90
LOG_FLOOR = -1500  # the model's corners reach about 1e-1300 a read, so the whole curve is drawn


class DatasheetError(Exception):
    pass


# CONFIGURATIONS

def load_config(path):
    """Corners and rows of a signoff configuration with its includes.

    Rows from an included limits file are the specification's, the rest the project's own.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"configuration {path} is missing")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    config = {"corners": [], "specs": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = load_config(ROOT / include if not Path(include).is_absolute() else include)
        config["corners"] += included["corners"]
        config["specs"] += [dict(spec, source="specification") for spec in included["specs"]]
    config["corners"] += [corner["name"] for corner in data.get("corner", [])]
    config["specs"] += [dict(spec, source="project") for spec in data.get("spec", [])]
    return config


def spec_corners(spec, corners):
    return spec.get("corners", corners)


# SIGNOFF RESULTS

def parse_where(where, corners):
    """(corner, sample, statistic) of a values.csv 'where' field such as 'tt sample 7'."""
    match = re.fullmatch(r"(\w+)(?: sample (\d+)|, (\w+) of (\d+) samples)?", where)
    if not match or match.group(1) not in corners:
        raise DatasheetError(f"unknown place {where!r}")
    corner, sample, statistic, count = match.groups()
    return corner, int(sample) if sample else None, (statistic, int(count)) if statistic else None


def read_values(path, config):
    """Figures of a run by row name, each a list of (corner, sample, statistic, value)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    units = {spec["name"]: spec.get("unit", "") for spec in config["specs"]}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not 5")
            row, where, text, unit, _ = fields
            if row not in units:
                raise DatasheetError(f"{path} line {number}: row {row!r} is not in the configuration")
            if unit != units[row]:
                raise DatasheetError(f"{path} line {number}: unit {unit!r} of {row}, expected {units[row]!r}")
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: value {text!r} is not finite")
            values.setdefault(row, []).append((*parse_where(where, config["corners"]), value))
    return values


def read_status(path, config):
    """Status of each row from table.md, whose rows come in the configuration's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")][2:]
    if len(lines) != len(config["specs"]):
        raise DatasheetError(f"{path}: {len(lines)} rows, the configuration has {len(config['specs'])}")
    status = {}
    for line, spec in zip(lines, config["specs"]):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 8 or cells[0] != spec.get("about", spec["name"]):
            raise DatasheetError(f"{path}: row {line!r} is not {spec['name']}")
        status[spec["name"]] = cells[7].replace(" on the schematic", "")
    return status


def read_pending(path):
    """Rows of the run's spec check that were failed and pending."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        items = json.loads(path.read_text())["checks"]["spec"]["items"]
    except (ValueError, KeyError) as error:
        raise DatasheetError(f"{path}: no spec items ({error})") from None
    return {item["name"] for item in items if item.get("status") == "fail" and item.get("pending")}


def bench_netlist(run_folder, bench):
    """What a bench simulated: the extracted slice, schematics alone, the model or the RTL."""
    if bench in BENCH_KINDS:
        return BENCH_KINDS[bench]
    cells = sorted((Path(run_folder) / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        return NOT_RUN
    return "extracted" if any(EXTRACTED_MARK in cell.read_text() for cell in cells) else "schematic"


# ROWS TABLE

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def worst(spec, values):
    """The value that lies farthest toward the row's limit."""
    if "max" in spec and "min" not in spec:
        return max(values)
    if "min" in spec and "max" not in spec:
        return min(values)
    raise DatasheetError(f"row {spec['name']} has no single bound to pick a worst against")


def figure_cell(spec, found, corner, corners):
    if corner not in spec_corners(spec, corners):
        return NOT_SET
    here = [entry for entry in found if entry[0] == corner]
    if not here:
        return NOT_RUN
    if len(here) == 1 and here[0][1] is None:
        _, _, statistic, value = here[0]
        return number(value) if statistic is None else f"{number(value)} ({statistic[0]} of {statistic[1]})"
    if all(sample is not None and statistic is None for _, sample, statistic, _ in here):
        return f"{number(worst(spec, [entry[3] for entry in here]))} (worst of {len(here)})"
    raise DatasheetError(f"row {spec['name']} at {corner}: values {here} mix samples and single runs")


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])} {unit}"
    if "max" in spec:
        return f"at most {spec['max']:g} {unit}"
    return f"at least {spec['min']:g} {unit}"


def row_cells(spec, config_name, config, run_folder, values, status, pending):
    name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
    if config_name != "kilrow":
        name += f" ({config_name})"
    found = values.get(spec["name"], [])
    bench = spec["figure"].split(".")[0]
    netlist = bench_netlist(run_folder, bench) if found else NOT_RUN
    state = status[spec["name"]].replace("not measured", NOT_RUN)
    if spec["name"] in pending:
        state += ", pending"
    return [name, limit_text(spec), *(figure_cell(spec, found, corner, config["corners"])
                                       for corner in config["corners"]), netlist, state]


def rows_table(signoff_folder, run_name, configs=CONFIGS, config_folder=ROOT / "signoff"):
    """RST of every row of each configuration with its figures in one signoff run."""
    tables = {"specification": [], "project": []}
    corners = None
    for config_name in configs:
        config = load_config(Path(config_folder) / f"{config_name}.toml")
        if corners is not None and config["corners"] != corners:
            raise DatasheetError(f"{config_name} has corners {config['corners']}, not {corners}")
        corners = config["corners"]
        run_folder = Path(signoff_folder) / config_name
        values = read_values(run_folder / "spec" / "values.csv", config)
        status = read_status(run_folder / "spec" / "table.md", config)
        pending = read_pending(run_folder / "report.json")
        for spec in config["specs"]:
            tables[spec["source"]].append(row_cells(spec, config_name, config, run_folder, values, status,
                                                    pending))

    header = ["row", "limit", *corners, "netlist", "status"]
    lines = [f".. Generated by tools/datasheet_plots.py rows from {run_name}. Do not edit.", ""]
    for source, title in (("specification", "Rows of the specification"), ("project", "Rows of the project")):
        lines += [f".. list-table:: {title}, from {run_name}", "   :header-rows: 1", ""]
        for cells in [header, *tables[source]]:
            lines += [f"   * - {cells[0]}", *(f"     - {cell}" for cell in cells[1:])]
        lines.append("")
    return "\n".join(lines)


# WAVEFORMS

READ_NODES = ("v(clk)", "v(xmacro.wl_en)", "v(xmacro.wl0)", "v(xmacro.wl15)", "v(xmacro.sae)", "v(xmacro.bl15)",
              "v(xmacro.blb15)", "v(xmacro.xslice3.inp)", "v(xmacro.xslice3.inn)",
              "v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)")
READ_FIGURES = ("errors", "dv_bl_mv", "t_clk_q_ns", "e_read_pj")
TOGGLING_READS = ((80.0, "v(xmacro.wl0)"), (180.0, "v(xmacro.wl15)"))  # CLK rising (ns) and the row read
PERIOD_NS = 20.0
BUFFER_FIGURES = ("track_err_mv", "settle_us", "pm_deg")


def figures_of(log):
    """'name = number' lines of an ngspice log."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def single_run(out_folder, bench):
    decks = sorted((Path(out_folder) / "spec" / bench).glob("*/run.sp"))
    if len(decks) != 1:
        raise DatasheetError(f"{out_folder}: {len(decks)} runs of the {bench} bench, expected one "
                             f"(signoff sim signoff/kilrow.toml {bench} --corner CORNER --out {out_folder})")
    return decks[0].parent


def rerun(folder, bench, edit, figures):
    """Reruns a signoff deck with its waveforms written, and checks that it prints the same figures."""
    deck = (folder / "run.sp").read_text()
    waves = edit(deck)
    if waves == deck:
        raise DatasheetError(f"{folder}/run.sp: the wave lines found no place in the {bench} deck")
    (folder / "waves.sp").write_text(waves)
    with open(folder / "waves.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "waves.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        raise DatasheetError(f"{folder}/waves.sp failed with code {result.returncode}, see waves.log")
    signed, again = figures_of(folder / "run.log"), figures_of(folder / "waves.log")
    for name in figures:
        if name not in signed or name not in again:
            raise DatasheetError(f"{folder}: {name} missing from run.log or waves.log")
        if abs(signed[name] - again[name]) > 1e-3 * max(abs(signed[name]), 1e-9):
            raise DatasheetError(f"{folder}: {name} is {again[name]} in the rerun, {signed[name]} in signoff's run")


def insert_after(deck, pattern, lines):
    """Deck with lines after the first line that matches pattern; signoff strips the deck's indents."""
    placed, count = re.subn(rf"^\s*({pattern})\s*$", lambda match: match.group(1) + "\n" + lines, deck, count=1,
                            flags=re.M)
    if not count:
        raise DatasheetError(f"no line of the deck matches {pattern!r}")
    return placed


def add_read_waves(deck):
    saves = " ".join(READ_NODES)
    deck = re.sub(r"^(\.save .*)$", lambda match: f"{match.group(1)} {saves}", deck, count=1, flags=re.M)
    return insert_after(deck, r"run", f"set wr_singlescale\nset wr_vecnames\nwrdata read_waves.txt {saves}")


def add_buffer_waves(deck):
    deck = insert_after(deck, r"let loop_deg = 180/pi\*cph\(loop\)",
                        "set wr_singlescale\nset wr_vecnames\nwrdata loop_gain_$level loop_db loop_deg")
    return insert_after(deck, r"tran 1n 17u 0 5n",
                        "set wr_singlescale\nset wr_vecnames\nwrdata step_waves.txt v(test_out) v(bus) v(gin)")


def waves(out_folder, bench):
    folder = single_run(out_folder, bench)
    if bench == "macro":
        rerun(folder, bench, add_read_waves, READ_FIGURES)
    elif bench == "buffer":
        rerun(folder, bench, add_buffer_waves, BUFFER_FIGURES)
    else:
        raise DatasheetError(f"no waveforms are defined for the {bench} bench")


def read_table(path):
    """Columns of a wrdata file with vector names, by name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise DatasheetError(f"{path}: rows do not match the {len(names)} names of its header")
    try:
        columns = list(zip(*[[float(word) for word in row] for row in rows]))
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return {name: list(column) for name, column in zip(names, columns)}


def crossing(times, volts, level, after, rising=True, before=math.inf):
    """First time between 'after' and 'before' at which the waveform crosses level in the given direction."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if times[index - 1] >= before:
            break
        low, high = volts[index - 1], volts[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            found = times[index - 1] + (level - low) * (times[index] - times[index - 1]) / (high - low)
            if found < before:
                return found
            break
    edge = "rising" if rising else "falling"
    raise DatasheetError(f"no {edge} crossing of {level:.3f} V from {after * 1e9:.2f} to {before * 1e9:.2f} ns")


def any_crossing(times, volts, level, after, before=math.inf):
    found = []
    for rising in (True, False):
        try:
            found.append(crossing(times, volts, level, after, rising, before))
        except DatasheetError:
            pass
    if not found:
        raise DatasheetError(f"no crossing of {level:.3f} V from {after * 1e9:.2f} to {before * 1e9:.2f} ns")
    return min(found)


def read_timing(table, clock_edge_ns, vdd, wordline):
    """Delays in ns from CLK at half VDD to WL_EN, the wordline, SAE and the last DOUT bit, all in that cycle."""
    times = table["time"]
    half = vdd / 2
    clock = crossing(times, table["v(clk)"], half, (clock_edge_ns - 0.5) * 1e-9, before=(clock_edge_ns + 0.5) * 1e-9)
    end = clock + PERIOD_NS / 2 * 1e-9
    timing = {}
    for name, node in (("WL_EN", "v(xmacro.wl_en)"), ("WL", wordline), ("SAE", "v(xmacro.sae)")):
        timing[name] = (crossing(times, table[node], half, clock, before=end) - clock) * 1e9
    douts = [any_crossing(times, table[f"v(dout{bit})"], half, clock, before=end) for bit in range(4)]
    timing["DOUT"] = (max(douts) - clock) * 1e9
    return timing


# PLOTS

def corner_vdd(run_folder):
    """VDD of a signoff run, from the deck's own parameter line."""
    match = re.search(r"^\.param vdd=([\d.]+)", (Path(run_folder) / "run.sp").read_text(), flags=re.M)
    if not match:
        raise DatasheetError(f"{run_folder}/run.sp has no vdd parameter")
    return float(match.group(1))


def plot_read(read_folders, png, command, window_ns=(59.0, 68.0)):
    """WL, bitlines, amplifier inputs, SAE and DOUT of the critical column in one read, one column a corner."""
    figure, axes = plt.subplots(3, len(read_folders), figsize=(4.2 * len(read_folders), 6.2), sharex=True,
                                squeeze=False)
    for column, (corner, out_folder) in enumerate(read_folders.items()):
        folder = single_run(out_folder, "macro")
        table = read_table(folder / "read_waves.txt")
        times = [time * 1e9 for time in table["time"]]
        panels = (("v(clk)", "CLK"), ("v(xmacro.wl_en)", "WL_EN"), ("v(xmacro.wl15)", "WL15"),
                  ("v(xmacro.sae)", "SAE")), \
                 (("v(xmacro.bl15)", "BL15"), ("v(xmacro.blb15)", "BLB15"), ("v(xmacro.xslice3.inp)", "INP3"),
                  ("v(xmacro.xslice3.inn)", "INN3")), \
                 (("v(dout3)", "DOUT3"),)
        for row, traces in enumerate(panels):
            for node, label in traces:
                axes[row][column].plot(times, table[node], label=label, linewidth=1)
            axes[row][column].legend(fontsize=6, loc="center right")
            axes[row][column].set_ylabel("V", fontsize=7)
            axes[row][column].tick_params(labelsize=7)
            axes[row][column].grid(alpha=0.3)
        axes[0][column].set_title(f"{corner}", fontsize=9)
        axes[2][column].set_xlim(*window_ns)
        axes[2][column].set_xlabel("ns", fontsize=7)
    figure.suptitle(f"Read of row 15, column 15 against fifteen opposite cells\n{command}", fontsize=8)
    save(figure, png)


def plot_offsets(signoff_folder, png, run_name):
    """Direct offsets of the offset bench beside the procedure's search and bitline offsets."""
    folder = Path(signoff_folder) / "kilrow" / "spec"
    direct = [offset_of(log) for log in sorted((folder / "offset").glob("*/run.log"))]
    procedure = [procedure_offsets(log) for log in sorted((folder / "procedure").glob("*/command.log"))]
    if not direct:
        raise DatasheetError(f"{folder}/offset has no run.log")
    if not procedure:
        raise DatasheetError(f"{folder}/procedure has no command.log")
    search = [pair[0] for sample in procedure for pair in sample]
    bitline = [pair[1] for sample in procedure for pair in sample]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.4))
    edges = [-24 + 2 * step for step in range(25)]
    left.hist(direct, bins=edges, alpha=0.6, label=f"offset bench, {len(direct)} samples")
    left.hist(search, bins=edges, histtype="step", linewidth=1.5, label=f"procedure on TEST_IN, {len(search)}")
    left.set_xlabel("input offset (mV)", fontsize=8)
    left.set_ylabel("amplifiers", fontsize=8)
    left.legend(fontsize=7)
    limit = max(abs(value) for value in search + bitline) + 2
    right.plot([-limit, limit], [-limit, limit], color="grey", linewidth=0.8)
    right.fill_between([-limit, limit], [-limit - 3, limit - 3], [-limit + 3, limit + 3], color="grey", alpha=0.15,
                       label="within 3 mV")
    right.plot(bitline, search, "o", markersize=3, label="each amplifier")
    right.set_xlabel("direct bisection at the bitlines (mV)", fontsize=8)
    right.set_ylabel("search on TEST_IN (mV)", fontsize=8)
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    figure.suptitle(f"Sense-amplifier offset at tt, extracted slice\noffset and procedure benches of "
                    f"signoff run signoff/kilrow.toml, {run_name}", fontsize=8)
    save(figure, png)


def offset_of(log):
    found = re.findall(r"^vos_mv = (\S+)$", Path(log).read_text(errors="replace"), flags=re.M)
    if len(found) != 1:
        raise DatasheetError(f"{log}: {len(found)} vos_mv lines, expected one")
    return float(found[0])


def procedure_offsets(log):
    """(search, bitline) offsets in mV of the four amplifiers of one procedure sample."""
    text = Path(log).read_text(errors="replace")
    pairs = []
    for amplifier in range(4):
        search = re.findall(rf"^vos_search_{amplifier}_mv = (\S+)$", text, flags=re.M)
        bitline = re.findall(rf"^vos_bitline_{amplifier}_mv = (\S+)$", text, flags=re.M)
        if len(search) != 1 or len(bitline) != 1:
            raise DatasheetError(f"{log}: amplifier {amplifier} has {len(search)} search and {len(bitline)} "
                                 f"bitline offsets, expected one of each")
        pairs.append((float(search[0]), float(bitline[0])))
    return pairs


def plot_buffer(out_folder, png, command):
    """Step settling and loop gain of the test buffer."""
    folder = single_run(out_folder, "buffer")
    step = read_table(folder / "step_waves.txt")
    loops = sorted(folder.glob("loop_gain_*"))
    if not loops:
        raise DatasheetError(f"{folder} has no loop_gain_* file")

    figure, ((rise, fall), (gain, phase)) = plt.subplots(2, 2, figsize=(8.4, 5.6))
    times = [time * 1e6 for time in step["time"]]
    for axes, window in ((rise, (5.95, 6.6)), (fall, (9.95, 10.6))):
        axes.plot(times, step["v(gin)"], label="gate input", linewidth=1)
        axes.plot(times, step["v(test_out)"], label="TEST_OUT", linewidth=1)
        axes.set_xlim(*window)
        axes.set_xlabel("us", fontsize=7)
        axes.set_ylabel("V", fontsize=7)
        axes.legend(fontsize=7)
    for loop in loops:
        table = read_table(loop)
        level = loop.name.removeprefix("loop_gain_")
        gain.semilogx(table["frequency"], table["loop_db"], label=f"output at {level} V", linewidth=1)
        phase.semilogx(table["frequency"], table["loop_deg"], label=f"output at {level} V", linewidth=1)
    gain.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-120, color="grey", linewidth=0.8, linestyle="--", label="60 degrees of margin")
    gain.set_ylabel("loop gain (dB)", fontsize=7)
    phase.set_ylabel("loop phase (deg)", fontsize=7)
    for axes in (gain, phase):
        axes.set_xlabel("Hz", fontsize=7)
        axes.legend(fontsize=7)
    for axes in (rise, fall, gain, phase):
        axes.tick_params(labelsize=7)
        axes.grid(alpha=0.3)
    figure.suptitle(f"Test buffer into 5 pF, steps between 0.3 V and VDD and loop gain, schematic\n{command}",
                    fontsize=8)
    save(figure, png)


def parse_probability(text):
    """log10 of a probability written as decimal text, also below the smallest double."""
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)(?:[eE]([+-]?\d+))?\s*", text)
    if not match or float(match.group(1)) <= 0:
        raise DatasheetError(f"read error rate {text!r} is not a positive number")
    return math.log10(float(match.group(1))) + int(match.group(2) or 0)


def read_error_curve(path):
    """(sae_delay_ns, log10 error rate) points of each corner."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing (make model-curve writes it)")
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"corner", "sae_delay_ns", "error_rate"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: columns {reader.fieldnames}, expected {sorted(needed)}")
        for number, row in enumerate(reader, start=2):
            try:
                delay = float(row["sae_delay_ns"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} line {number}: SAE delay {row['sae_delay_ns']!r}") from None
            if row["error_rate"] is None or not row["corner"]:
                raise DatasheetError(f"{path} line {number} is short")
            curves.setdefault(row["corner"], []).append((delay, parse_probability(row["error_rate"])))
    if not curves:
        raise DatasheetError(f"{path} has no points")
    return {corner: sorted(points) for corner, points in curves.items()}


def plot_error_rate(csv_path, png, command):
    curves = read_error_curve(csv_path)
    figure, axes = plt.subplots(figsize=(5.2, 3.4))
    for corner, points in curves.items():
        axes.plot([point[0] for point in points], [max(point[1], LOG_FLOOR) for point in points], "o-",
                  markersize=3, linewidth=1, label=corner)
    axes.set_ylim(LOG_FLOOR - 1, 1)
    axes.axhline(-9, color="grey", linewidth=0.8, linestyle="--", label="1e-9 (stretch)")
    axes.set_xlabel("SAE delay after the wordline rises (ns)", fontsize=8)
    axes.set_ylabel(f"log10 read-error rate (floor {LOG_FLOOR})", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.suptitle(f"Modelled read-error rate (model, noise from .noise)\n{command}", fontsize=8)
    save(figure, png)


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI, metadata={"Description": "Generated by tools/datasheet_plots.py"})
    plt.close(figure)


# TIMING TABLE

def timing_table(read_folders, run_name):
    """RST of the delays from CLK in the two reads where every bit toggles."""
    lines = [f".. Generated by tools/datasheet_plots.py timing from {run_name}. Do not edit.", "",
             f".. list-table:: Delay from CLK rising at half VDD, ns, worse of the two reads where every bit toggles",
             "   :header-rows: 1", "", "   * - signal", *(f"     - {corner}" for corner in read_folders)]
    delays = {}
    for corner, out_folder in read_folders.items():
        folder = single_run(out_folder, "macro")
        table = read_table(folder / "read_waves.txt")
        vdd = corner_vdd(folder)
        reads = [read_timing(table, edge, vdd, wordline) for edge, wordline in TOGGLING_READS]
        delays[corner] = {name: max(read[name] for read in reads) for name in reads[0]}
        signed = figures_of(folder / "run.log")["t_clk_q_ns"]
        if abs(delays[corner]["DOUT"] - signed) > 0.02:
            raise DatasheetError(f"{corner}: DOUT at {delays[corner]['DOUT']:.3f} ns from the waveforms, "
                                 f"{signed:.3f} ns from the bench")
    for name, label in (("WL_EN", "WL_EN"), ("WL", "selected wordline"), ("SAE", "SAE"),
                        ("DOUT", "last DOUT bit")):
        lines += [f"   * - {label}", *(f"     - {delays[corner][name]:.2f}" for corner in read_folders)]
    return "\n".join(lines) + "\n"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables and plots")
    commands = parser.add_subparsers(dest="command", required=True)
    rows = commands.add_parser("rows", help="table of every row from a signoff run")
    rows.add_argument("signoff_folder", help="folder holding kilrow/ and kr_sense_slice/ of one signoff run")
    rows.add_argument("run_name", help="how the run is named in the table, e.g. '.ci/run of 1a2b3c4'")
    rows.add_argument("--out", default=str(ROOT / "doc" / "datasheet_rows.rst"))
    wave = commands.add_parser("waves", help="rerun a signoff sim deck with its waveforms written")
    wave.add_argument("bench", choices=["macro", "buffer"])
    wave.add_argument("out_folder")
    plots = commands.add_parser("plots", help="every plot and the timing table")
    plots.add_argument("signoff_folder")
    plots.add_argument("run_name")
    plots.add_argument("--datasheet-folder", default=str(ROOT / "build" / "datasheet"))
    plots.add_argument("--error-curve", default=str(ROOT / "build" / "model-curve" / "error_rate_vs_sae.csv"))
    plots.add_argument("--doc", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "rows":
            Path(arguments.out).write_text(rows_table(arguments.signoff_folder, arguments.run_name))
        elif arguments.command == "waves":
            waves(arguments.out_folder, arguments.bench)
        else:
            make_plots(arguments)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


def make_plots(arguments):
    """Every plot, each tried in turn, then a failure if any input was missing."""
    doc, runs = Path(arguments.doc), Path(arguments.datasheet_folder)
    reads = {"tt": runs / "read_tt", "fs_cold": runs / "read_fs_cold"}
    sim = "signoff sim signoff/kilrow.toml"
    jobs = [
        ("read", lambda: plot_read(reads, doc / "datasheet_read.png",
                                   f"{sim} macro --corner tt (and fs_cold), rerun with its waveforms written")),
        ("timing", lambda: (doc / "datasheet_timing.rst").write_text(
            timing_table(reads, f"{sim} macro --corner tt and --corner fs_cold"))),
        ("offset", lambda: plot_offsets(arguments.signoff_folder, doc / "datasheet_offset.png", arguments.run_name)),
        ("buffer", lambda: plot_buffer(runs / "buffer_tt", doc / "datasheet_buffer.png",
                                       f"{sim} buffer --corner tt, rerun with its waveforms written")),
        ("error rate", lambda: plot_error_rate(arguments.error_curve, doc / "datasheet_error_rate.png",
                                               "make model-curve")),
    ]
    failed = []
    for name, job in jobs:
        try:
            job()
        except (DatasheetError, OSError, KeyError) as error:
            print(f"datasheet: {name} plot not made: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        raise DatasheetError(f"not made: {', '.join(failed)}")


if __name__ == "__main__":
    sys.exit(main())
