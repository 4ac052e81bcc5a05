#!/usr/bin/env python3
"""Writes bench/procedure.sp, the template of the offset procedure's deck."""
import sys

ROWS = 16
CRITICAL_ROW = 15


def main(path):
    L = ["Kilrow offset procedure, four slices on their critical columns",
         ".include $SIGNOFF_HEADER",
         ".include $SIGNOFF_NETLIST",
         ".include $ROOT/spice/kr_sense_slice.spice",
         ".include $ROOT/build/logic/kr_logic.spice",
         ""]
    L.append("* SUPPLIES")
    L.append("vdd vdd 0 {vdd}")
    L.append("vbench vbench 0 {vdd}")
    L.append("")
    L.append("* TESTER PINS")
    L.append("* The procedure alters these DC sources between stops, so each reaches its")
    L.append("* pin through a kit buffer or the tester's 50 Ohm and 2 pF.")
    for name, cell in (("clk", "buf_4"), ("tclk", "buf_2"), ("tsi", "buf_2"), ("test_en", "buf_2")):
        L.append(f"v{name} {name}_source 0 0")
        L.append(f"x{name} {name}_source 0 0 vbench vbench {name} sky130_fd_sc_hd__{cell}")
    for name in ("test_in_p", "test_in_n"):
        L.append(f"v{name} {name}_source 0 {{vdd-0.05}}")
        L.append(f"r{name} {name}_source {name} 50")
        L.append(f"c{name} {name} 0 2p")
    L.append("")
    L.append("* LOGIC")
    L.append("* reads of column address 3, so each mux passes its fourth input")
    logic_outputs = (" ".join(f"ra{i}" for i in range(6)) + " rwe " + " ".join(f"rdin{i}" for i in range(4))
                     + " csel0 csel1 csel2 csel3 tso " + " ".join(f"obs{i}" for i in range(16)) + " "
                     + " ".join(f"cut{i}" for i in range(4)) + " " + " ".join(f"inj{i}" for i in range(4)) + " park")
    L.append("xlogic clk vbench vbench 0 0 0 0 0 0 0 0 0 test_en tclk tsi " + logic_outputs + " vdd 0 kr_logic")
    L.append("xtiming clk rwe sae pch_b wl_en wde vdd 0 kr_timing")
    L.append("")
    L.append("* TEST BUS")
    L.append("* followers stay unbiased, the bus is parked by the logic")
    L.append("xbus bus park 0 kr_test_bus")
    L.append("")
    for k in range(4):
        L.append(f"* SLICE {k} AND ITS CRITICAL COLUMN")
        L.append(f"* Wordlines low, bitline precharge held off: the bench sources set the")
        L.append(f"* bitlines through 5 kOhm, as in the offset bench.")
        for row in range(ROWS):
            L.append(f"xc{k}_{row} bl{k} blb{k} 0 vdd 0 kr_bitcell")
        L.append(f"cbl{k} bl{k} 0 5f")
        L.append(f"cblb{k} blb{k} 0 5f")
        for d in range(3):
            L.append(f"xdummy{k}_{d} vdd bld{k}_{d} blbd{k}_{d} vdd kr_precharge")
            L.append(f"cbld{k}_{d} bld{k}_{d} 0 5f")
            L.append(f"cblbd{k}_{d} blbd{k}_{d} 0 5f")
        L.append(f"xprecharge{k} vdd bl{k} blb{k} vdd kr_precharge")
        L.append(f"xdlprecharge{k} vdd dl{k} dlb{k} vdd kr_precharge")
        dummies = " ".join(f"bld{k}_{d} blbd{k}_{d}" for d in range(3))
        L.append(f"xmux{k} {dummies} bl{k} blb{k} dl{k} dlb{k} csel0 csel1 csel2 csel3 vdd 0 kr_colmux")
        L.append(f"xwrite{k} rdin{k} wde dl{k} dlb{k} vdd 0 kr_write_driver")
        L.append(f"vbl{k} bl{k}_source 0 {{vdd-0.05}}")
        L.append(f"vblb{k} blb{k}_source 0 {{vdd-0.05}}")
        L.append(f"rbl{k} bl{k}_source bl{k} 5k")
        L.append(f"rblb{k} blb{k}_source blb{k} 5k")
        obs = " ".join(f"obs{4*k+i}" for i in range(4))
        L.append(f"xslice{k} dl{k} dlb{k} test_in_p test_in_n cut{k} inj{k} {obs} 0 bus sae dout{k} vdd 0 kr_sense_slice")
        L.append(f"xload{k} dout{k} 0 0 vbench vbench dout{k}_load sky130_fd_sc_hd__buf_2")
        L.append(f"cdout{k} dout{k} 0 10f")
        L.append("")
    L.append("* BACKGROUND")
    L.append("* the critical cell holds a zero and the other fifteen a one")
    for k in range(4):
        for row in range(ROWS):
            q, qb = ("0", "{vdd}") if row == CRITICAL_ROW else ("{vdd}", "0")
            L.append(f".ic v(xc{k}_{row}.q)={q} v(xc{k}_{row}.qb)={qb}")
    L.append("")
    L.append(".save v(tso) " + " ".join(f"v(dout{k})" for k in range(4)))
    L.append(".tran 1n 20u")
    L.append(".control")
    L.append("set num_threads=1")
    L.append(".endc")
    L.append(".end")
    with open(path, "w") as out:
        out.write("\n".join(L) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "bench/procedure.sp")
