"""Command bench of the read-error model: its block simulations, a column read on transistors, and the prediction."""

import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from kilrow import model
from kilrow.ngspice import ERROR, NgspiceError, Session

REQUIRED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
RESULT = re.compile(r"^result\s+(\w+)\s*=\s*(\S+)\s*$")
ROWS = 16
COLUMNS = 16
CRITICAL_ROW = 15
SELECTED = 3  # column address, so bit k reads column 4k + 3
LEAKING_CELLS = ROWS - 1
# Row 15 of columns 3 and 11 holds 0 (BL discharges), of columns 7 and 15 holds 1 (BLB discharges).
STORED = {3: 0, 7: 1, 11: 0, 15: 1}
READ_LINE = {0: "bl", 1: "blb"}
LEAK_LINE = {0: "blb", 1: "bl"}
CLOCK_RISE_S = 0.5e-9  # the read path has settled from its initial conditions by then
TIMING_STOP_S = 5.5e-9  # nothing is measured after SAE has risen
READ_STOP_S = 7.5e-9
SAMPLES = 8
SAMPLE_SEED = 7
SEARCH_STEPS = 9
SEARCH_FIRST_STEP_V = 16e-3
SEARCH_PERIOD_S = 6.5e-9  # one decision a period, in one transient
SEARCH_SAE_S = 1e-9
SEARCH_SAE_HIGH_S = 2.4e-9
SEARCH_MAX_STEP_S = 50e-12
SEARCH_TRTOL = 0.2
COMMON_MODE_DROP_V = 0.05  # offsets are taken near the precharge level, as the tester does
NOISE_INPUT_V = 10e-3
SWEEP_FACTORS = [round(0.3 + 0.1 * k, 1) for k in range(18)]
LONG_RUN_READS = 1e12
WORDLINE_STEPS = 90
INTEGRATION_END = 0.75  # fraction of VDD on the first latch output that ends the integration phase
NOISE_FROM_HZ = 1e3
NOISE_TO_HZ = 100e9


class BenchError(Exception):
    pass


def cpu_seconds():
    """CPU time of this process and of the simulators it has reaped."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


# NGSPICE IN BATCH
def parse_results(text, wanted, deck):
    """The 'result NAME = VALUE' lines of a batch run, each wanted name exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        name = match[1]
        if name in found:
            raise BenchError(f"{deck}: {name} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise BenchError(f"{deck}: {name} = '{match[2]}' is not a number (a failed measure?)") from None
        if not math.isfinite(value):
            raise BenchError(f"{deck}: {name} = {match[2]}")
        found[name] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    return found


def check_log(text, deck):
    for line in text.splitlines():
        if ERROR.search(line) or line.strip().startswith("meas") and line.rstrip().endswith("failed!"):
            raise BenchError(f"{deck}: ngspice said '{line.strip()}'")


def run_batch(folder, name, deck_text, wanted, runner=subprocess.run):
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck_text)
    completed = runner(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    text = completed.stdout + completed.stderr
    (folder / f"{name}.log").write_text(text)
    if completed.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {completed.returncode} (see {name}.log)")
    check_log(text, name)
    return parse_results(text, wanted, name)


def echo(names):
    return [f'echo "result {name} = $&{name}"' for name in names]


def header(title, environment, klu=False):
    # KLU is used for the offset search only. It sent the operating points of the other transients
    # into gmin stepping at some corners, which cost more than it saved, and it breaks .noise.
    return [title, *([".option klu"] if klu else []), f".include {environment['SIGNOFF_HEADER']}",
            f".include {environment['SIGNOFF_NETLIST']}", f".include {Path.cwd() / 'spice/kr_array.spice'}",
            "vdd vdd 0 {vdd}", ""]


# BIT CELL
def cell_deck(environment, vdd):
    lines = header("Kilrow model: bit cell read current and leakage", environment)
    lines += ["* READ, WORDLINE HIGH, LINES AT VDD",
              "vwl_on wl_on 0 {vdd}",
              "vwl_off wl_off 0 0"]
    cells = {"read0": ("wl_on", 0), "read1": ("wl_on", 1), "leak0": ("wl_off", 1), "leak1": ("wl_off", 0)}
    for name, (wordline, stored) in cells.items():
        lines += [f"v{name}_bl {name}_bl 0 {{vdd}}", f"v{name}_blb {name}_blb 0 {{vdd}}",
                  f"x{name} {name}_bl {name}_blb {wordline} vdd 0 kr_bitcell",
                  f".nodeset v(x{name}.q)={'{vdd}' if stored else '0'} v(x{name}.qb)={'0' if stored else '{vdd}'}"]
    # read0 reads a stored 0 through BL; leak0 is one of its fifteen neighbours holding 1, which leaks
    # through BLB. The names follow the data value read.
    names = ["i_read_0", "i_read_1", "i_leak_0", "i_leak_1", "q_read_0", "q_read_1"]
    lines += ["", ".control", "set num_threads=1", "op",
              "let i_read_0 = -i(vread0_bl)", "let i_read_1 = -i(vread1_blb)",
              "let i_leak_0 = -i(vleak0_blb)", "let i_leak_1 = -i(vleak1_bl)",
              "let q_read_0 = v(xread0.q)", "let q_read_1 = v(xread1.qb)",
              *echo(names),
              f"dc vwl_on 0 {vdd:.6g} {vdd / WORDLINE_STEPS:.6g}",
              "let read_0 = -i(vread0_bl)", "let read_1 = -i(vread1_blb)",
              "wrdata cell_wordline.txt read_0 read_1", ".endc", ".end", ""]
    return "\n".join(lines), names


# COLUMN NETWORK
def cell_levels():
    """.ic or .nodeset entries for every simulated cell of the critical columns and row 15."""
    entries = []
    for column in range(COLUMNS):
        stored = STORED.get(column, 0)
        rows = range(ROWS) if column in STORED else [CRITICAL_ROW]
        for row in rows:
            value = stored if row == CRITICAL_ROW else 1 - stored
            q, qb = ("{vdd}", "0") if value else ("0", "{vdd}")
            entries.append(f"v(xarray.xc{row}_{column}.q)={q} v(xarray.xc{row}_{column}.qb)={qb}")
    return entries


def wordlines():
    return " ".join(f"wl{row}" for row in range(ROWS))


def bitlines():
    return " ".join(f"bl{column}" for column in range(COLUMNS)) + " " + " ".join(f"blb{column}" for column in range(COLUMNS))


def array_and_precharge():
    lines = ["* ARRAY AND BITLINE PRECHARGE", f"xarray {wordlines()} {bitlines()} vdd 0 kr_array"]
    lines += [f"xprecharge{column} pch_b bl{column} blb{column} vdd kr_precharge" for column in range(COLUMNS)]
    return lines


def mission_pins():
    return ["* MISSION-MODE TEST PINS",
            "vtest_in tip_source 0 0", "rtip tip_source tip 50", "rtin tip_source tin 50",
            "ctip tip 0 2p", "ctin tin 0 2p",
            "vtest_off test_off 0 0", "rbus bus 0 1k"]


def latch_levels(instance):
    """A reset amplifier holding DOUT low, so the operating point of a bistable latch converges."""
    return (f".nodeset v({instance}.xsa_outp)={{vdd}} v({instance}.xsa_outn)={{vdd}} "
            f"v({instance}.xsa_q)=0 v({instance}.xsa_qb)={{vdd}}")


def slices(with_mux):
    lines = []
    for bit in range(4):
        lines.append(f"* BIT {bit}")
        if with_mux:
            inputs = " ".join(f"bl{4 * bit + k} blb{4 * bit + k}" for k in range(4))
            lines += [f"xmux{bit} {inputs} dl{bit} dlb{bit} csel0 csel1 csel2 csel3 vdd 0 kr_colmux",
                      f"xwrite{bit} rdin wde dl{bit} dlb{bit} vdd 0 kr_write_driver"]
        lines += [f"xdlprecharge{bit} pch_b dl{bit} dlb{bit} vdd kr_precharge",
                  f"xslice{bit} dl{bit} dlb{bit} tip tin test_off test_off test_off test_off test_off test_off "
                  f"test_off bus sae dout{bit} vdd 0 kr_sense_slice",
                  latch_levels(f"xslice{bit}"),
                  f"xload{bit} dout{bit} 0 0 vdd vdd dout{bit}_load sky130_fd_sc_hd__buf_2",
                  f"cdout{bit} dout{bit} 0 10f"]
    return lines


def static_controls():
    lines = ["* ROW 15, COLUMN ADDRESS 3, READ"]
    lines += [f"vra{bit} ra{bit} 0 {{vdd}}" for bit in range(2, 6)]
    lines += [f"vcsel{k} csel{k} 0 {'{vdd}' if k == SELECTED else '0'}" for k in range(4)]
    lines += ["vrwe rwe 0 0", "vrdin rdin 0 0"]
    return lines


def clock():
    rise = CLOCK_RISE_S
    return ["* CLOCK",
            f"vclk clk_source 0 pwl(0 0 {rise:.4g} 0 {rise + 0.1e-9:.4g} {{vdd}})",
            "xclk clk_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4"]


# CAPACITANCE
def capacitance_deck(environment):
    """AC admittance of each line at 1 MHz in the read state, wordlines low and precharge off."""
    lines = header("Kilrow model: column node capacitance", environment)
    lines += array_and_precharge() + mission_pins() + slices(with_mux=True) + static_controls()
    lines += ["* READ STATE BEFORE THE WORDLINE", "vpch pch_b 0 {vdd}", "vsae sae 0 0", "vwde wde 0 0"]
    lines += [f"vwl{row} wl{row} 0 0" for row in range(ROWS)]
    # A 1 GOhm hold sets the floating lines at VDD for the operating point. Its 1 nS is far below
    # the 0.3 uS of 50 fF at 1 MHz and adds only to the real part, which is not used.
    lines.append("* OPERATING POINT HOLD")
    for column in STORED:
        lines += [f"rhold_bl{column} bl{column} vdd 1g", f"rhold_blb{column} blb{column} vdd 1g"]
    lines += [f".nodeset {entry}" for entry in cell_levels()]

    # PROBES
    # Columns of different slices are independent, so the first run drives the discharging line of
    # every column and the second run the leaking line.
    runs = ({column: READ_LINE[STORED[column]] for column in STORED},
            {column: LEAK_LINE[STORED[column]] for column in STORED})
    lines += [f"iac{run}_{column} 0 {line}{column} dc 0 ac {1 - run}"
              for run, probed in enumerate(runs) for column, line in probed.items()]
    names = []
    control = [".control", "set num_threads=1"]
    for run, probed in enumerate(runs):
        if run:
            for column in probed:
                control += [f"alter @iac0_{column}[acmag] = 0", f"alter @iac1_{column}[acmag] = 1"]
        control.append("ac lin 1 1meg 1meg")
        for column, line in probed.items():
            name = f"c_{line}{column}"
            control += [f"let {name} = imag(1/v({line}{column}))/(2*pi*1e6)", *echo([name])]
            names.append(name)
    lines += ["", *control, ".endc", ".end", ""]
    return "\n".join(lines), names


# TIMING
def read_path(environment, title, with_mux):
    """Clock, timing block, row decoder, array with precharge, test pins at rest and four slices."""
    lines = header(title, environment)
    lines += clock() + static_controls()
    lines += ["* TIMING AND ROW DECODE", "xtiming clk rwe sae pch_b wl_en wde vdd 0 kr_timing",
              f"xdecoder ra2 ra3 ra4 ra5 wl_en {wordlines()} vdd 0 kr_row_decoder"]
    lines += array_and_precharge() + mission_pins() + slices(with_mux=with_mux)
    return lines + [f".ic {entry}" for entry in cell_levels()]


def timing_deck(environment):
    """kr_timing and the row decoder, the array on the wordlines and four slices on SAE."""
    # The slices load SAE and PCH_B as in the macro; their data lines sit at the precharge level.
    lines = read_path(environment, "Kilrow model: read timing", with_mux=False)
    names = ["t_wl_rise", "t_wl_fall", "t_sae", "t_pch_off", "wl_peak"]
    half = "{vdd/2}"
    lines += ["", f".tran 10p {TIMING_STOP_S:.4g}", ".save v(wl15) v(sae) v(pch_b) v(wl_en) v(clk)",
              ".csparam half=" + half,
              ".control", "set num_threads=1", "run",
              f"meas tran t_wl_rise when v(wl15)=half rise=1 td={CLOCK_RISE_S:.4g}",
              f"meas tran t_wl_fall when v(wl15)=half fall=1 td={CLOCK_RISE_S:.4g}",
              f"meas tran t_sae when v(sae)=half rise=1 td={CLOCK_RISE_S:.4g}",
              f"meas tran t_pch_off when v(pch_b)=half rise=1 td={CLOCK_RISE_S - 0.5e-9:.4g}",
              f"meas tran wl_peak max v(wl15) from={CLOCK_RISE_S:.4g} to={TIMING_STOP_S:.4g}",
              "wrdata timing_waves.txt v(clk) v(wl_en) v(wl15) v(pch_b) v(sae)",
              *echo(names), ".endc", ".end", ""]
    return "\n".join(lines), names


# COLUMN READ
def column_read_deck(environment):
    """The read path on transistors: row 15 of the four critical columns read at once."""
    lines = read_path(environment, "Kilrow model: column read on transistors", with_mux=True)
    saved = ["v(clk)", "v(sae)", "v(wl15)", "v(pch_b)"]
    names = ["t_sae"]
    measures = [f"meas tran t_sae when v(sae)=half rise=1 td={CLOCK_RISE_S:.4g}"]
    for bit, column in enumerate(STORED):
        stored = STORED[column]
        saved += [f"v(bl{column})", f"v(blb{column})", f"v(xslice{bit}.inp)", f"v(xslice{bit}.inn)", f"v(dout{bit})"]
        sign = 1 if stored else -1
        measures += [f"meas tran bl_{column} find v(bl{column}) at=$&t_sae",
                     f"meas tran blb_{column} find v(blb{column}) at=$&t_sae",
                     f"meas tran inp_{column} find v(xslice{bit}.inp) at=$&t_sae",
                     f"meas tran inn_{column} find v(xslice{bit}.inn) at=$&t_sae",
                     f"meas tran dout_{column} find v(dout{bit}) at={READ_STOP_S - 0.1e-9:.4g}",
                     f"let dv_bl_{column} = {sign}*(bl_{column} - blb_{column})",
                     f"let dv_inp_{column} = {sign}*(inp_{column} - inn_{column})",
                     f"let error_{column} = abs((dout_{column} gt half) - {stored})"]
        names += [f"dv_bl_{column}", f"dv_inp_{column}", f"error_{column}"]
    lines += ["", f".tran 10p {READ_STOP_S:.4g}", ".save " + " ".join(saved), ".csparam half={vdd/2}",
              ".control", "set num_threads=1", "run", *measures,
              "wrdata column_waves.txt " + " ".join(saved),
              *echo(names), ".endc", ".end", ""]
    return "\n".join(lines), names


# OFFSET SAMPLES
def offset_deck(environment, c_line, samples=SAMPLES):
    """SAMPLES sense slices, each its own mismatch draw, with their data lines on sources.

    Each data line is held through 1 kOhm with the column's capacitance on it, and the cut gates
    open with SAE, so each slice decides on held charge as in a read.
    """
    lines = header("Kilrow model: sense slice offset samples", environment, klu=True)
    # The corner's header leaves mismatch off. These samples turn it on with a fixed seed of their own.
    lines += [".param MC_MM_SWITCH=1", f".option seed={SAMPLE_SEED}", ".param cm={vdd-" + f"{COMMON_MODE_DROP_V}" + "}"]
    lines += mission_pins()
    lines += ["* SENSE ENABLE",
              f"vsae_source sae_source 0 pulse(0 {{vdd}} {SEARCH_SAE_S:.4g} 0.1n 0.1n {SEARCH_SAE_HIGH_S:.4g} {SEARCH_PERIOD_S:.4g})"]
    for group in range((samples + 3) // 4):
        lines.append(f"xsae{group} sae_source 0 0 vdd vdd sae{group} sky130_fd_sc_hd__buf_4")
    for k in range(samples):
        lines += [f"* SAMPLE {k}",
                  f"vdl{k} dl{k}_source 0 dc {{cm}}", f"vdlb{k} dlb{k}_source 0 dc {{cm}}",
                  f"rdl{k} dl{k}_source dl{k} 1k", f"rdlb{k} dlb{k}_source dlb{k} 1k",
                  f"cdl{k} dl{k} 0 {c_line:.4g}", f"cdlb{k} dlb{k} 0 {c_line:.4g}",
                  f"xslice{k} dl{k} dlb{k} tip tin test_off test_off test_off test_off test_off test_off "
                  f"test_off bus sae{k // 4} dout{k} vdd 0 kr_sense_slice", latch_levels(f"xslice{k}"),
                  f"xload{k} dout{k} 0 0 vdd vdd dout{k}_load sky130_fd_sc_hd__buf_2"]
    saved = " ".join(f"v(dout{k})" for k in range(samples))
    # The step follows a tight truncation-error limit rather than a fixed 10 ps, which takes a third
    # of the time points. The offsets match those of a fixed 5 ps or 2.5 ps step, where the fixed
    # 10 ps step left one sample 0.125 mV away at tt and 0.5 mV away at fs_cold.
    stop = (SEARCH_STEPS + 1) * SEARCH_PERIOD_S
    lines += ["", f".option trtol={SEARCH_TRTOL}", f".tran 10p {stop:.4g} 0 {SEARCH_MAX_STEP_S:.4g}",
              f".save {saved}", ".end", ""]
    return "\n".join(lines)


def bisect_offsets(session, vdd, samples=SAMPLES, steps=SEARCH_STEPS, first_step=SEARCH_FIRST_STEP_V):
    """Threshold of DL - DLB for every sample, all bisected together, one SAE pulse a step.

    The steps run in one transient. Each new level is set while SAE is low, 2.5 ns before the next
    SAE edge, which is a pulse source with its own breakpoints. The amplifier takes about 2 ns to
    reset through its delayed SAE, so a shorter low phase carried one decision into the next. A new
    operating point at every step needed gmin stepping at sf_cold, which one transient avoids.
    """
    common = vdd - COMMON_MODE_DROP_V
    differential = [0.0] * samples
    step = first_step
    reach = 0.0
    unresolved = 0
    for count in range(steps):
        reach += step
        for k in range(samples):
            session.alter(f"vdl{k}", common + differential[k] / 2)
            session.alter(f"vdlb{k}", common - differential[k] / 2)
        # DOUT is read 1.5 ns after SAE's high time ends, held by its latch. A decision that is still
        # metastable when SAE falls settles in the latch by then, within the step being taken.
        session.run_until(count * SEARCH_PERIOD_S + SEARCH_SAE_S + SEARCH_SAE_HIGH_S + 1.5e-9)
        levels = session.voltages([f"dout{k}" for k in range(samples)])
        for k in range(samples):
            level = levels[f"dout{k}"]
            # DOUT between the rails means the input sat inside the latch's metastable window, far
            # closer to the threshold than the present step, so either direction is right; it is counted.
            unresolved += 0.2 * vdd < level < 0.8 * vdd
            differential[k] += -step if level > vdd / 2 else step
        step /= 2
    for k, offset in enumerate(differential):
        if abs(offset) > reach - step:
            raise BenchError(f"sample {k}: offset {offset * 1e3:+.2f} mV at the end of the search range")
    return differential, unresolved


# NOISE
def slice_on_sources(c_line):
    """One nominal slice whose data lines are driven through 1 kOhm, with the column's capacitance."""
    return [".param cm={vdd-" + f"{COMMON_MODE_DROP_V}" + "}", "vtest_off test_off 0 0", "rbus bus 0 1k",
            "vcm inn_source 0 dc {cm}",
            f"vin inp_source inn_source dc 0 ac 1 pwl(0 {NOISE_INPUT_V} 1n {NOISE_INPUT_V})",
            "rin inp_source dl 1k", "rinn inn_source dlb 1k",
            f"cdl dl 0 {c_line:.4g}", f"cdlb dlb 0 {c_line:.4g}",
            "xslice dl dlb dl dlb test_off inj test_off test_off test_off test_off test_off bus sae dout vdd 0 "
            "kr_sense_slice", latch_levels("xslice"),
            "xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__buf_2"]


def noise_deck(environment, c_line):
    """The slice held in its integration phase for .noise.

    SAE is high and the cut and inject gates are both held on (CUT low, INJ high), so the inputs stay
    driven while the tail conducts. The latch outputs are held at VDD, their level when integration
    starts, through probes whose currents are the output, so the latch cannot regenerate.
    """
    lines = header("Kilrow model: sense slice noise estimate", environment)
    lines += slice_on_sources(c_line)
    lines += ["vinj inj 0 {vdd}", "vsae sae 0 {vdd}",
              "* INTEGRATION-PHASE HOLD",
              "vhold_p hold_p 0 {vdd}", "vhold_n hold_n 0 {vdd}",
              # a node inside the slice is reached by its flattened name
              "vprobe_p xslice.xsa_outp hold_p 0", "vprobe_n xslice.xsa_outn hold_n 0",
              "hout_p out_p 0 vprobe_p 1", "hout_n out_n 0 vprobe_n 1"]
    names = ["op_tail", "op_current_p", "op_current_n"]
    lines += ["", ".control", "set num_threads=1",
              "op", "let op_tail = v(xslice.xsa_tail)",
              "let op_current_p = i(vprobe_p)", "let op_current_n = i(vprobe_n)", *echo(names),
              f"noise v(out_p, out_n) vin dec 20 {NOISE_FROM_HZ:.4g} {NOISE_TO_HZ:.4g}",
              "setplot noise1", "wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum",
              ".endc", ".end", ""]
    return "\n".join(lines), names


def integration_deck(environment, c_line):
    """A mission-mode decision of the nominal slice on a small input, for its integration time."""
    lines = header("Kilrow model: sense slice integration time", environment)
    lines += slice_on_sources(c_line)
    lines += ["vinj inj 0 0",
              "vsae_source sae_source 0 pwl(0 0 1n 0 1.1n {vdd})",
              "xsae sae_source 0 0 vdd vdd sae sky130_fd_sc_hd__buf_4"]
    names = ["t_saed", "t_out"]
    lines += ["", ".tran 10p 3n", ".save v(xslice.saed) v(xslice.xsa_outp) v(xslice.xsa_outn) v(sae) v(dout)",
              ".csparam half={vdd/2}", f".csparam knee={{{INTEGRATION_END}*vdd}}",
              ".control", "set num_threads=1", "run",
              "meas tran t_saed when v(xslice.saed)=half rise=1",
              "let first_out = v(xslice.xsa_outp)*(v(xslice.xsa_outp) lt v(xslice.xsa_outn)) "
              "+ v(xslice.xsa_outn)*(v(xslice.xsa_outp) ge v(xslice.xsa_outn))",
              "meas tran t_out when first_out=knee fall=1",
              "wrdata integration_waves.txt v(sae) v(xslice.saed) v(xslice.xsa_outp) v(xslice.xsa_outn) v(dout)",
              *echo(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def read_columns(path, pairs, least=2):
    """The x column and the y columns of an ngspice wrdata file of that many (x, y) pairs."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    xs, columns = [], [[] for _ in range(pairs)]
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * pairs:
            raise BenchError(f"{path} line {number}: expected {2 * pairs} numbers, got '{line.strip()}'")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number}: '{line.strip()}' is not all numbers") from None
        if not all(math.isfinite(number) for number in numbers):
            raise BenchError(f"{path} line {number}: '{line.strip()}'")
        xs.append(numbers[0])
        for column, value in zip(columns, numbers[1::2]):
            column.append(value)
    if len(xs) < least:
        raise BenchError(f"{path} holds {len(xs)} points, fewer than {least}")
    return xs, columns


def noise_sigma(path, t_int):
    """Input-referred sampled noise from the output and input-referred spectra of one .noise run."""
    frequencies, (output, referred) = read_columns(path, 2, least=10)
    if any(density <= 0 for density in referred):
        raise BenchError(f"{path}: an input-referred density is not positive")
    # the gain at the lowest frequency is the flat-band transconductance
    gain = output[0] / referred[0]
    return model.sampled_noise(frequencies, output, gain, t_int), gain


# PREDICTION
def worse_of_values(per_value):
    """The data value and figure of the larger of two, taken in either order."""
    if set(per_value) != {0, 1}:
        raise BenchError(f"figures for data values {sorted(per_value)}, not 0 and 1")
    worse = max(per_value, key=lambda value: (per_value[value], value))
    return worse, per_value[worse]


def transistor_differentials(column):
    """Smallest bitline differential of each data value over the columns holding it."""
    per_value = {}
    for column_number, stored in STORED.items():
        dv = column[f"dv_bl_{column_number}"]
        per_value[stored] = min(dv, per_value.get(stored, math.inf))
    return per_value


def wordline_charge(wordline, cell_table, value, stop_s):
    """Q_read of one data value: the cell's current at the wordline's voltage, up to SAE."""
    times, volts = wordline
    window = [(time_s, level) for time_s, level in zip(times, volts) if time_s <= stop_s]
    table_volts, (read_0, read_1) = cell_table
    return model.read_charge([point[0] for point in window], [point[1] for point in window],
                             table_volts, read_1 if value else read_0)


def model_differentials(cell, capacitance, timing, charges, factor=1.0):
    """dv of the model for each data value, using the column of that value farthest out.

    factor scales the wordline pulse and the leakage window together, as a longer or shorter
    delay chain would.
    """
    per_value = {}
    t_leak = timing["t_sae"] - timing["t_pch_off"]
    for value in (0, 1):
        column = max(number for number, stored in STORED.items() if stored == value)
        per_value[value] = model.bitline_differential(
            factor * charges[value], capacitance[f"c_{READ_LINE[value]}{column}"],
            cell[f"i_leak_{value}"], factor * t_leak, capacitance[f"c_{LEAK_LINE[value]}{column}"], LEAKING_CELLS)
    return per_value


def sweep_rows(cell, capacitance, timing, charges, mean_offset, sigma):
    """Error rate against SAE delay, the wordline pulse and leakage window scaled with it."""
    designed = timing["t_sae"] - timing["t_wl_rise"]
    rows = []
    for factor in SWEEP_FACTORS:
        dv = model_differentials(cell, capacitance, timing, charges, factor)
        log10_p = model.log10_wrong_bit(dv[0], dv[1], mean_offset, sigma)
        rows.append({"sae_delay_factor": factor, "sae_delay_ns": f"{factor * designed * 1e9:.4f}",
                     "dv_model_mv": f"{min(dv.values()) * 1e3:.2f}",
                     "log10_error_rate": f"{log10_p:.3f}", "error_rate": model.format_probability(log10_p)})
    return rows


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(description="Read-error model bench")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of the sense slice")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment
    started = cpu_seconds()
    try:
        missing = [name for name in REQUIRED if not environment.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        folder = Path(environment["SIGNOFF_DIR"])
        vdd = float(environment["SIGNOFF_VDD"])

        # BLOCK SIMULATIONS
        cell = run_batch(folder, "cell", *cell_deck(environment, vdd))
        cell_table = read_columns(folder / "cell_wordline.txt", 2, least=WORDLINE_STEPS)
        for value, node in ((0, "q_read_0"), (1, "q_read_1")):
            if cell[node] > vdd / 2:
                raise BenchError(f"the cell read for data {value} flipped its storage node ({cell[node]:.3f} V)")
        capacitance = run_batch(folder, "capacitance", *capacitance_deck(environment))
        timing = run_batch(folder, "timing", *timing_deck(environment))
        times, (_, _, wordline, _, _) = read_columns(folder / "timing_waves.txt", 5, least=100)
        charges = {value: wordline_charge((times, wordline), cell_table, value, timing["t_sae"]) for value in (0, 1)}
        if not (timing["t_pch_off"] < timing["t_wl_rise"] < timing["t_wl_fall"] < timing["t_sae"]):
            raise BenchError(f"timing out of order: {timing}")
        c_line = max(capacitance.values())
        offset_path = folder / "offset.sp"
        offset_path.write_text(offset_deck(environment, c_line, arguments.samples))
        with open(folder / "offset_session.log", "w") as log:
            with Session(log=log, cwd=folder) as session:
                session.load(offset_path)
                offsets, unresolved = bisect_offsets(session, vdd, arguments.samples)
        mean_offset, sigma_offset = model.offset_spread(offsets)
        noise = run_batch(folder, "noise", *noise_deck(environment, c_line))
        if not noise["op_tail"] > 0:
            raise BenchError(f"the noise operating point has no tail current (tail at {noise['op_tail']:.3f} V)")
        integration = run_batch(folder, "integration", *integration_deck(environment, c_line))
        t_int = integration["t_out"] - integration["t_saed"]
        sigma_noise, gain = noise_sigma(folder / "noise_spectrum.txt", t_int)

        # TRANSISTORS
        column = run_batch(folder, "column", *column_read_deck(environment))
        read_errors = sum(column[f"error_{number}"] for number in STORED)
        if read_errors:
            raise BenchError(f"the column read on transistors gave {read_errors:.0f} wrong bits")

        # PREDICTION
        dv_transistors = transistor_differentials(column)
        dv_model = model_differentials(cell, capacitance, timing, charges)
        errors = {value: model.agreement_pct(dv_model[value], dv_transistors[value]) for value in (0, 1)}
        worst_value, worst_error = worse_of_values(errors)
        sigma = model.total_sigma(sigma_offset, sigma_noise)
        log10_p = model.log10_wrong_bit(dv_model[0], dv_model[1], mean_offset, sigma)
        log10_long = model.log10_any_error(log10_p, LONG_RUN_READS)
        rows = sweep_rows(cell, capacitance, timing, charges, mean_offset, sigma)
        with open(folder / "error_rate_vs_sae.csv", "w", newline="") as table:
            writer = csv.DictWriter(table, fieldnames=["corner", *rows[0]])
            writer.writeheader()
            for row in rows:
                writer.writerow({"corner": environment.get("SIGNOFF_CORNER", "unnamed"), **row})
    except (OSError, ValueError, BenchError, NgspiceError) as failure:
        print(f"model bench failed: {type(failure).__name__}: {failure}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds() - started:.1f}", file=sys.stderr)
        return 1

    # FIGURES
    worst_read = 0 if dv_transistors[0] <= dv_transistors[1] else 1
    print(f"dv_err_pct = {worst_error:.3f}")
    print(f"dv_err_value = {worst_value}")
    print(f"dv_model_mv = {dv_model[worst_read] * 1e3:.2f}")
    print(f"dv_transistor_mv = {dv_transistors[worst_read] * 1e3:.2f}")
    for value in (0, 1):
        print(f"dv_model_{value}_mv = {dv_model[value] * 1e3:.2f}")
        print(f"dv_transistor_{value}_mv = {dv_transistors[value] * 1e3:.2f}")
        print(f"i_read_{value}_ua = {cell[f'i_read_{value}'] * 1e6:.3f}")
        print(f"i_leak_{value}_na = {cell[f'i_leak_{value}'] * 1e9:.4f}")
    print(f"i_read_ua = {min(cell['i_read_0'], cell['i_read_1']) * 1e6:.3f}")
    print(f"i_leak_na = {max(cell['i_leak_0'], cell['i_leak_1']) * 1e9:.4f}")
    for name, value in capacitance.items():
        print(f"{name}_ff = {value * 1e15:.2f}")
    print(f"c_total_ff = {c_line * 1e15:.2f}")
    print(f"t_dev_ns = {(timing['t_wl_fall'] - timing['t_wl_rise']) * 1e9:.4f}")
    for value in (0, 1):
        print(f"q_read_{value}_fc = {charges[value] * 1e15:.3f}")
        print(f"t_effective_{value}_ns = {charges[value] / cell[f'i_read_{value}'] * 1e9:.4f}")
    print(f"t_leak_ns = {(timing['t_sae'] - timing['t_pch_off']) * 1e9:.4f}")
    print(f"t_wl_to_sae_ns = {(timing['t_sae'] - timing['t_wl_rise']) * 1e9:.4f}")
    print(f"wl_peak_v = {timing['wl_peak']:.4f}")
    for bit, number in enumerate(STORED):
        print(f"dv_inp_{number}_mv = {column[f'dv_inp_{number}'] * 1e3:.2f}")
    for k, offset in enumerate(offsets):
        print(f"vos_{k}_mv = {offset * 1e3:.3f}")
    print(f"offset_sigma_mv = {sigma_offset * 1e3:.3f}")
    print(f"offset_mean_mv = {mean_offset * 1e3:.3f}")
    print(f"offset_samples = {len(offsets)}")
    print(f"offset_unresolved_reads = {unresolved}")
    print(f"t_int_ns = {t_int * 1e9:.4f}")
    print(f"noise_gain_us = {gain * 1e6:.3f}")
    print(f"noise_estimate_mv = {sigma_noise * 1e3:.4f}")
    print(f"read_error_rate = {model.format_probability(log10_p)}")
    print(f"read_error_rate_log10 = {log10_p:.3f}")
    print(f"error_1e12_reads_log10 = {log10_long:.3f}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
