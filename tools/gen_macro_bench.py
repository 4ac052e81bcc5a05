#!/usr/bin/env python3
"""Writes bench/macro.sp, the whole-macro write and read pattern, and bench/standby.sp."""
import sys

PERIOD = 20.0   # ns
EDGE = 0.1      # ns
FIRST = 20.0    # ns, first rising edge
SLICE_INPUTS = ("inp", "inn")

# op, row, column address, word (bit k = DIN[k]); inputs switch at the falling edge before
PATTERN = [
    ("W", 15, 3, 0b1111),
    ("W", 0, 3, 0b0000),   # complementary rows back to back in one column
    ("R", 15, 3, 0b1111),  # ones against the zero background of columns 7 and 15
    ("R", 0, 3, 0b0000),   # every bit toggles
    ("W", 0, 3, 0b1111),
    ("W", 15, 3, 0b0000),
    ("W", 15, 2, 0b1111),  # two columns of one row back to back
    ("R", 15, 3, 0b0000),  # zeros against the one background of columns 3 and 11
    ("R", 15, 2, 0b1111),  # every bit toggles
    ("R", 0, 3, 0b1111),
    ("R", 0, 3, 0b1111),   # the same cell read twice back to back
]

COLUMN_PATTERN = [
    ("W", 15, 3, 0b1111),
    ("R", 15, 3, 0b1111),
    ("W", 15, 3, 0b0000),
    ("R", 15, 3, 0b0000),
]

# background of rows 0 to 14 in the critical columns, set by .ic
BACKGROUND = {3: 1, 7: 0, 11: 1, 15: 0}

TOGGLING_READS = [3, 8]
CRITICAL_ROW = 15


def selected_columns(column):
    return [4 * k + column for k in range(4)]


def cell_state(pattern):
    """Expected value of every simulated cell after the pattern, from the background and the writes."""
    state = {}
    for row in range(16):
        for column in BACKGROUND:
            state[row, column] = BACKGROUND[column] if row != CRITICAL_ROW else 0
    for column in range(16):
        state[CRITICAL_ROW, column] = 0
    for op, row, column, word in pattern:
        if op == "W":
            for k, selected in enumerate(selected_columns(column)):
                if (row, selected) in state:
                    state[row, selected] = (word >> k) & 1
    return state


def rise(i):
    return FIRST + i * PERIOD


def pwl(name, values):
    points = [f"0 {{{values[0]}*vdd}}"]
    for i in range(1, len(values)):
        t = rise(i) - PERIOD / 2
        points.append(f"{t:g}n {{{values[i-1]}*vdd}}")
        points.append(f"{t + EDGE:g}n {{{values[i]}*vdd}}")
    return f"v{name} {name}_source 0 pwl({' '.join(points)})"


def clock_and_inputs(inputs):
    """Bench clock and input pins, each through a kit buffer on the bench supply."""
    lines = [f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST - EDGE / 2:g}n {EDGE}n {EDGE}n {PERIOD / 2 - EDGE:g}n {PERIOD:g}n)",
             "xclk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4"]
    for name, values in inputs.items():
        lines.append(pwl(name, values))
        lines.append(f"x{name} {name}_source 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    return lines


def main(path, title="Kilrow macro write and read pattern", pattern=PATTERN,
         toggling_reads=TOGGLING_READS):
    address = [(row << 2) | column for _, row, column, _ in pattern]
    inputs = {f"a{b}": [(a >> b) & 1 for a in address] for b in range(6)}
    inputs["we"] = [int(op == "W") for op, *_ in pattern]
    for k in range(4):
        inputs[f"din{k}"] = [(word >> k) & 1 for *_, word in pattern]
    stop = rise(len(pattern)) + 1.0

    L = [title,
         ".include $ROOT/spice/kr_array.spice",
         ".include $ROOT/spice/kr_sense_slice.spice",
         ".include $ROOT/spice/kr_macro.spice",
         ".include $ROOT/build/logic/kr_logic.spice",
         ".csparam vddc={vdd}",
         ".csparam vdd5c={vdd5}",
         ""]
    L.append("* SUPPLIES")
    L.append("* Each block group has its own source so the read energy can be split.")
    for group in ("array", "periphery", "sense", "logic"):
        L.append(f"v{group} vdd_{group} 0 {{vdd}}")
    L.append("vvdd5 vdd5 0 {vdd5}")
    L.append("vbench vbench 0 {vdd}")
    L.append("")
    L.append("* STIMULUS")
    L.append("* Sources drive kit buffers on the bench supply, which give the pins real")
    L.append("* edges and keep the drivers' energy out of the figures.")
    L += clock_and_inputs(inputs)
    L.append("")
    L.append("* MISSION-MODE TEST PINS")
    L.append("vtest_en test_en 0 0")
    L.append("vtclk tclk 0 0")
    L.append("vtsi tsi 0 0")
    L.append("vtest_in_p test_in_p_source 0 0")
    L.append("vtest_in_n test_in_n_source 0 0")
    L.append("rtest_in_p test_in_p_source test_in_p 50")
    L.append("rtest_in_n test_in_n_source test_in_n 50")
    L.append("ctest_in_p test_in_p 0 2p")
    L.append("ctest_in_n test_in_n 0 2p")
    L.append("ribias ibias 0 1k")
    L.append("ctest_out test_out 0 5p")
    L.append("")
    L.append("* MACRO")
    L.append("xmacro clk we " + " ".join(f"a{b}" for b in range(6)) + " "
             + " ".join(f"din{k}" for k in range(4)) + " " + " ".join(f"dout{k}" for k in range(4))
             + " test_en tclk tsi tso test_in_p test_in_n test_out ibias vdd5"
             + " vdd_array vdd_periphery vdd_sense vdd_logic 0 kr_macro")
    L.append("")
    L.append("* OUTPUT LOADS")
    for k in range(4):
        L.append(f"xload{k} dout{k} 0 0 vbench vbench dout{k}_load sky130_fd_sc_hd__buf_2")
        L.append(f"cdout{k} dout{k} 0 10f")
    L.append("")
    L.append("* BACKGROUND")
    ic = []
    for row in range(15):
        for column, value in BACKGROUND.items():
            q, qb = ("{vdd}", "0") if value else ("0", "{vdd}")
            ic.append(f"v(xmacro.xarray.xc{row}_{column}.q)={q} v(xmacro.xarray.xc{row}_{column}.qb)={qb}")
    for column in range(16):
        ic.append(f"v(xmacro.xarray.xc15_{column}.q)=0 v(xmacro.xarray.xc15_{column}.qb)={{vdd}}")
    for i in range(0, len(ic), 4):
        L.append(".ic " + " ".join(ic[i:i + 4]))
    L.append("")
    L.append(f".tran 0.2n {stop:g}n")
    read_columns = sorted({c for op, _, column, _ in pattern if op == "R" for c in selected_columns(column)})
    saves = ["clk", "xmacro.sae", "xmacro.wl0", "xmacro.wl15"]
    saves += [f"xmacro.{line}{c}" for c in read_columns for line in ("bl", "blb")]
    saves += [f"xmacro.xslice{k}.{n}" for k in range(4) for n in SLICE_INPUTS]
    saves += [f"dout{k}" for k in range(4)]
    final = cell_state(pattern)
    saves += [f"xmacro.xarray.xc{row}_{column}.{node}" for row, column in final for node in ("q", "qb")]
    L.append(".save " + " ".join(f"v({s})" for s in saves)
             + " i(varray) i(vperiphery) i(vsense) i(vlogic) i(vvdd5)")
    L.append("")
    L.append(".control")
    L.append("set num_threads=1")
    L.append("run")
    L.append("let half = vddc/2")
    L.append("let errors = 0")
    L.append("")
    L.append("* DATA CHECKS")
    L.append("* each read is checked late in its cycle, and DOUT must hold through writes")
    last = None
    for i, (op, row, column, word) in enumerate(pattern):
        expect = word if op == "R" else last
        if op == "R":
            last = word
        if expect is None:
            continue
        for at in ((PERIOD - 1.0,) if op == "R" else (PERIOD / 2 - 1.0, PERIOD - 1.0)):
            for k in range(4):
                bit = (expect >> k) & 1
                name = f"dout_{i}_{k}_{int(at)}"
                L.append(f"meas tran {name} find v(dout{k}) at={rise(i) + at:g}n")
                test = "gt" if bit else "lt"
                L.append(f"let errors = errors + abs(({name} {test} half) - 1)")
    L.append("")
    L.append("* CELLS AT THE END")
    L.append("* every simulated cell against the pattern, so a flipped half-selected cell")
    L.append("* or a write to the wrong row counts")
    end = stop - 0.5
    for (row, column), value in sorted(final.items()):
        name = f"c{row}_{column}"
        L.append(f"meas tran q_{name} find v(xmacro.xarray.xc{row}_{column}.q) at={end:g}n")
        L.append(f"meas tran qb_{name} find v(xmacro.xarray.xc{row}_{column}.qb) at={end:g}n")
        high, low = ("q", "qb") if value else ("qb", "q")
        L.append(f"let errors = errors + abs(({high}_{name} gt half) - 1) + abs(({low}_{name} lt half) - 1)")
    L.append("")
    L.append("* BITLINE DIFFERENTIAL AT SENSE ENABLE")
    L.append("* on every selected column of every read, signed so that a read in the")
    L.append("* wrong direction counts as negative")
    L.append("let dv_bl = 10")
    L.append("let dv_inp = 10")
    for i, (op, row, column, word) in enumerate(pattern):
        if op != "R":
            continue
        L.append(f"meas tran tsae_{i} when v(xmacro.sae)=half rise=1 td={rise(i):g}n")
        L.append(f"let sae_{i} = tsae_{i} - {rise(i):g}e-9")
        for k, selected in enumerate(selected_columns(column)):
            sign = 1 if (word >> k) & 1 else -1
            tag = f"{i}_{k}"
            L.append(f"meas tran bl_{tag} find v(xmacro.bl{selected}) at=$&tsae_{i}")
            L.append(f"meas tran blb_{tag} find v(xmacro.blb{selected}) at=$&tsae_{i}")
            L.append(f"meas tran inp_{tag} find v(xmacro.xslice{k}.{SLICE_INPUTS[0]}) at=$&tsae_{i}")
            L.append(f"meas tran inn_{tag} find v(xmacro.xslice{k}.{SLICE_INPUTS[1]}) at=$&tsae_{i}")
            L.append(f"let dv = {sign}*(bl_{tag} - blb_{tag})")
            L.append("let dv_bl = dv_bl - (dv_bl - dv)*(dv lt dv_bl)")
            L.append(f"let dv = {sign}*(inp_{tag} - inn_{tag})")
            L.append("let dv_inp = dv_inp - (dv_inp - dv)*(dv lt dv_inp)")
    L.append("")
    L.append("* ACCESS TIME AND READ ENERGY")
    L.append("let t_clk_q = 0")
    L.append("let e_read = 0")
    for i in toggling_reads:
        L.append(f"meas tran tclk_{i} when v(clk)=half rise=1 td={rise(i) - 1:g}n")
        for k in range(4):
            L.append(f"meas tran tq_{i}_{k} when v(dout{k})=half cross=1 td={rise(i):g}n")
            L.append(f"let t = tq_{i}_{k} - tclk_{i}")
            L.append("let t_clk_q = t_clk_q + (t - t_clk_q)*(t gt t_clk_q)")
        start, end = rise(i) - EDGE / 2, rise(i) + PERIOD - EDGE / 2
        for group in ("array", "periphery", "sense", "logic"):
            L.append(f"meas tran q_{group}_{i} integ i(v{group}) from={start:g}n to={end:g}n")
        L.append(f"meas tran q_vdd5_{i} integ i(vvdd5) from={start:g}n to={end:g}n")
        L.append(f"let e = -(q_array_{i} + q_periphery_{i} + q_sense_{i} + q_logic_{i})*vddc - q_vdd5_{i}*vdd5c")
        L.append("let e_read = e_read + (e - e_read)*(e gt e_read)")
    L.append("")
    L.append("* FIGURES")
    i = toggling_reads[0]
    L.append('echo "errors = $&errors"')
    L.append("let dv_bl_mv = dv_bl*1e3")
    L.append("let dv_inp_mv = dv_inp*1e3")
    L.append('echo "dv_bl_mv = $&dv_bl_mv"')
    L.append('echo "dv_inp_mv = $&dv_inp_mv"')
    L.append("let t_clk_q_ns = t_clk_q*1e9")
    L.append('echo "t_clk_q_ns = $&t_clk_q_ns"')
    L.append("let e_read_pj = e_read*1e12")
    L.append('echo "e_read_pj = $&e_read_pj"')
    for group in ("array", "periphery", "sense", "logic"):
        L.append(f"let e_{group}_pj = -q_{group}_{i}*vddc*1e12")
        L.append(f'echo "e_{group}_pj = $&e_{group}_pj"')
    L.append(f"let e_vdd5_pj = -q_vdd5_{i}*vdd5c*1e12")
    L.append('echo "e_vdd5_pj = $&e_vdd5_pj"')
    for i, (op, *_) in enumerate(pattern):
        if op == "R":
            L.append(f"let sae_{i}_ns = sae_{i}*1e9")
            L.append(f'echo "sae_delay_{i}_ns = $&sae_{i}_ns"')
    L.append(".endc")
    L.append(".end")
    with open(path, "w") as out:
        out.write("\n".join(L) + "\n")


STANDBY_PATTERN = [("W", 15, 3, 0b1010), ("R", 15, 3, 0b1010)]
IDLE_US = 3.0
AVERAGE_FROM_US = 2.0   # after the last access


def standby(path):
    address = [(row << 2) | column for _, row, column, _ in STANDBY_PATTERN]
    inputs = {f"a{b}": [(a >> b) & 1 for a in address] for b in range(6)}
    inputs["we"] = [int(op == "W") for op, *_ in STANDBY_PATTERN]
    for k in range(4):
        inputs[f"din{k}"] = [(word >> k) & 1 for *_, word in STANDBY_PATTERN]
    last_edge = rise(len(STANDBY_PATTERN) - 1) + PERIOD / 2
    start = last_edge + AVERAGE_FROM_US * 1e3
    stop = last_edge + IDLE_US * 1e3

    L = ["Kilrow mission-mode standby current",
         "* Every one of the 256 cells is a full cell here, so the latch leakage of the",
         "* whole array is counted.",
         ".include $ROOT/spice/kr_array_full.spice",
         ".include $ROOT/spice/kr_sense_slice.spice",
         ".include $ROOT/spice/kr_macro.spice",
         ".include $ROOT/build/logic/kr_logic.spice",
         ".csparam vddc={vdd}",
         ".csparam vdd5c={vdd5}",
         ""]
    L.append("* SUPPLIES")
    for group in ("array", "periphery", "sense", "logic"):
        L.append(f"v{group} vdd_{group} 0 {{vdd}}")
    L.append("vvdd5 vdd5 0 {vdd5}")
    L.append("vbench vbench 0 {vdd}")
    L.append("")
    L.append("* STIMULUS")
    L.append("* two accesses, then the clock stays low")
    clock = [f"0 0"]
    for i in range(len(STANDBY_PATTERN)):
        t = rise(i)
        clock += [f"{t - EDGE / 2:g}n 0", f"{t + EDGE / 2:g}n {{vdd}}",
                  f"{t + PERIOD / 2 - EDGE / 2:g}n {{vdd}}", f"{t + PERIOD / 2 + EDGE / 2:g}n 0"]
    L.append(f"vclk clk_source 0 pwl({' '.join(clock)})")
    L.append("xclk clk_source 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4")
    for name, values in inputs.items():
        L.append(pwl(name, values))
        L.append(f"x{name} {name}_source 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    L.append("")
    L.append("* MISSION-MODE TEST PINS")
    L.append("* each has its own source, so its current is counted")
    L.append("vtest_en test_en 0 0")
    L.append("vtclk tclk 0 0")
    L.append("vtsi tsi 0 0")
    L.append("vtest_in_p test_in_p_source 0 0")
    L.append("vtest_in_n test_in_n_source 0 0")
    L.append("rtest_in_p test_in_p_source test_in_p 50")
    L.append("rtest_in_n test_in_n_source test_in_n 50")
    L.append("ctest_in_p test_in_p 0 2p")
    L.append("ctest_in_n test_in_n 0 2p")
    L.append("vibias ibias_source 0 0")
    L.append("ribias ibias_source ibias 1k")
    L.append("ctest_out test_out 0 5p")
    L.append("")
    L.append("* MACRO")
    L.append("xmacro clk we " + " ".join(f"a{b}" for b in range(6)) + " "
             + " ".join(f"din{k}" for k in range(4)) + " " + " ".join(f"dout{k}" for k in range(4))
             + " test_en tclk tsi tso test_in_p test_in_n test_out ibias vdd5"
             + " vdd_array vdd_periphery vdd_sense vdd_logic 0 kr_macro")
    for k in range(4):
        L.append(f"xload{k} dout{k} 0 0 vbench vbench dout{k}_load sky130_fd_sc_hd__buf_2")
        L.append(f"cdout{k} dout{k} 0 10f")
    L.append("")
    L.append("* BACKGROUND")
    ic = []
    for row in range(16):
        for column in range(16):
            ic.append(f"v(xmacro.xarray.xc{row}_{column}.q)=0 v(xmacro.xarray.xc{row}_{column}.qb)={{vdd}}")
    for i in range(0, len(ic), 4):
        L.append(".ic " + " ".join(ic[i:i + 4]))
    L.append("")
    L.append(f".tran 1n {stop:g}n")
    sources = ["varray", "vperiphery", "vsense", "vlogic", "vvdd5",
               "vtest_en", "vtclk", "vtsi", "vtest_in_p", "vtest_in_n", "vibias"]
    L.append(".save " + " ".join(f"i({s})" for s in sources))
    L.append("")
    L.append(".control")
    L.append("set num_threads=1")
    L.append("run")
    L.append("let i_total = 0")
    for s in sources:
        L.append(f"meas tran {s}_avg avg i({s}) from={start:g}n to={stop:g}n")
        L.append(f"let i_total = i_total + abs({s}_avg)")
    L.append("let i_standby_na = i_total*1e9")
    L.append('echo "i_standby_na = $&i_standby_na"')
    for s in ("varray", "vperiphery", "vsense", "vlogic", "vvdd5"):
        L.append(f"let {s[1:]}_na = -{s}_avg*1e9")
        L.append(f'echo "i_{s[1:]}_na = $&{s[1:]}_na"')
    L.append(".endc")
    L.append(".end")
    with open(path, "w") as out:
        out.write("\n".join(L) + "\n")


DECODER_ROWS = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]
OPEN_FRACTION = 0.8     # of VDD, the selected wordline must reach it
CLOSED_FRACTION = 0.25  # of VDD, no other wordline may reach it


def decoder(path):
    rows = DECODER_ROWS
    address = [(row << 2) | 3 for row in rows]
    inputs = {f"a{b}": [(a >> b) & 1 for a in address] for b in range(6)}
    inputs["we"] = [0] * len(rows)
    for k in range(4):
        inputs[f"din{k}"] = [0] * len(rows)
    stop = rise(len(rows)) + 1.0

    L = ["Kilrow row decoder, each wordline opened in turn",
         ".include $ROOT/spice/kr_array.spice",
         ".include $ROOT/build/logic/kr_logic.spice",
         ".csparam vddc={vdd}",
         ""]
    L.append("* SUPPLIES")
    L.append("vvdd vdd 0 {vdd}")
    L.append("vbench vbench 0 {vdd}")
    L.append("")
    L.append("* STIMULUS")
    L.append("* reads only, rows ordered so that most address bits toggle every cycle")
    L += clock_and_inputs(inputs)
    L.append("vtest_en test_en 0 0")
    L.append("vtclk tclk 0 0")
    L.append("vtsi tsi 0 0")
    L.append("")
    L.append("* BLOCKS")
    wordlines = " ".join(f"wl{r}" for r in range(16))
    L.append("xlogic clk " + " ".join(f"a{b}" for b in range(6)) + " we "
             + " ".join(f"din{k}" for k in range(4)) + " test_en tclk tsi "
             + " ".join(f"ra{b}" for b in range(6)) + " rwe " + " ".join(f"rdin{k}" for k in range(4))
             + " " + " ".join(f"csel{k}" for k in range(4)) + " tso "
             + " ".join(f"obs{k}" for k in range(16)) + " " + " ".join(f"cut{k}" for k in range(4))
             + " " + " ".join(f"inj{k}" for k in range(4)) + " park vdd 0 kr_logic")
    L.append("xtiming clk rwe sae pch_b wl_en wde vdd 0 kr_timing")
    L.append(f"xdecoder ra2 ra3 ra4 ra5 wl_en {wordlines} vdd 0 kr_row_decoder")
    L.append(f"xarray {wordlines} " + " ".join(f"bl{c}" for c in range(16)) + " "
             + " ".join(f"blb{c}" for c in range(16)) + " vdd 0 kr_array")
    for c in range(16):
        L.append(f"xprecharge{c} pch_b bl{c} blb{c} vdd kr_precharge")
    L.append("")
    L.append("* LOADS")
    L.append("* SAE and WDE carry the lines and gates that they drive in the macro")
    L.append("csae_load sae 0 20f")
    L.append("cwde_load wde 0 20f")
    L.append("")
    L.append(f".tran 0.2n {stop:g}n")
    predecoded = [f"xdecoder.pb{j}" for j in range(4)]
    address_nodes = [f"ra{b}" for b in range(2, 6)] + [f"xdecoder.rab{b}" for b in range(2, 6)]
    L.append(".save " + " ".join(f"v({n})" for n in ["clk", "wl_en"] + wordlines.split() + predecoded + address_nodes))
    L.append("")
    L.append(".control")
    L.append("set num_threads=1")
    L.append("run")
    L.append("let half = vddc/2")
    L.append("let errors = 0")
    L.append("let margin = 10")
    L.append("")
    L.append("* WORDLINES")
    L.append("* in each cycle the addressed wordline opens and no other one does")
    for i, row in enumerate(rows):
        for r in range(16):
            name = f"wl_{i}_{r}"
            L.append(f"meas tran {name} max v(wl{r}) from={rise(i):g}n to={rise(i) + PERIOD:g}n")
            if r == row:
                L.append(f"let errors = errors + ({name} lt {OPEN_FRACTION}*vddc)")
            else:
                L.append(f"let errors = errors + ({name} gt {CLOSED_FRACTION}*vddc)")
    L.append("")
    L.append("* ADDRESS MARGIN")
    L.append("* WL_EN rise against the last decoder input that changes, both counted")
    L.append("* from CLK, as a fraction beyond one")
    for i in range(1, len(rows)):
        old, new = rows[i - 1], rows[i]
        changing = [b for b in range(2, 6) if ((old ^ new) >> (b - 2)) & 1]
        nodes = [f"ra{b}" for b in changing] + [f"xdecoder.rab{b}" for b in changing]
        if old >> 2 != new >> 2:
            nodes += [f"xdecoder.pb{old >> 2}", f"xdecoder.pb{new >> 2}"]
        L.append(f"meas tran clk_{i} when v(clk)=half rise=1 td={rise(i) - 1:g}n")
        L.append(f"meas tran en_{i} when v(wl_en)=half rise=1 td={rise(i):g}n")
        L.append(f"let settle_{i} = 0")
        for n, node in enumerate(nodes):
            L.append(f"meas tran t_{i}_{n} when v({node})=half cross=1 td={rise(i):g}n")
            L.append(f"let settle_{i} = settle_{i} + (t_{i}_{n} - clk_{i} - settle_{i})*(t_{i}_{n} - clk_{i} gt settle_{i})")
        L.append(f"let m = (en_{i} - clk_{i})/settle_{i} - 1")
        L.append("let margin = margin - (margin - m)*(m lt margin)")
    L.append("")
    L.append("* FIGURES")
    L.append('echo "errors = $&errors"')
    L.append("let margin_pct = margin*100")
    L.append('echo "margin_pct = $&margin_pct"')
    L.append(".endc")
    L.append(".end")
    with open(path, "w") as out:
        out.write("\n".join(L) + "\n")


if __name__ == "__main__":
    main("bench/macro.sp")
    main("bench/column.sp", "Kilrow shortest read, one write and one read of each value",
         COLUMN_PATTERN, [3])
    standby("bench/standby.sp")
    decoder("bench/decoder.sp")
