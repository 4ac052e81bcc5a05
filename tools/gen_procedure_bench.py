#!/usr/bin/env python3
"""Writes bench/procedure.sp, the template of the offset procedure's deck."""
import sys

ROWS = 16
CRITICAL_ROW = 15
PASS = ("sky130_fd_pr__special_nfet_pass w=0.14 l=0.15 "
        "ad=0.038 as=0.038 pd=0.82 ps=0.82")


def main(path):
    L = ["Kilrow offset procedure, four slices on their critical columns",
         ".include $SIGNOFF_HEADER",
         ".include $SIGNOFF_NETLIST",
         ".include $ROOT/spice/kr_sense_slice.spice",
         ".include $ROOT/build/logic/kr_test_chain.spice",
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
    L.append("* The test chain is the only logic that moves here. The registered read")
    L.append("* controls are held at a read of column address 3, which the input")
    L.append("* registers give after the first clock edge.")
    chain_outputs = (" ".join(f"obs{i}" for i in range(16)) + " " + " ".join(f"cut{i}" for i in range(4))
                     + " " + " ".join(f"inj{i}" for i in range(4)) + " park tso")
    L.append("xchain test_en tclk tsi " + chain_outputs + " vdd 0 kr_test_chain")
    L.append("vrwe rwe 0 0")
    L.append("vcsel csel3 0 {vdd}")
    L.append("vcsel_off csel_off 0 0")
    L.append("vrdin rdin 0 0")
    L.append("xtiming clk rwe sae pch_b wl_en wde vdd 0 kr_timing")
    L.append("")
    L.append("* TEST BUS")
    L.append("* followers stay unbiased, the bus is parked by the logic")
    L.append("xbus bus park 0 kr_test_bus")
    L.append("")
    for k in range(4):
        L.append(f"* SLICE {k} AND ITS CRITICAL COLUMN")
        L.append("* Wordlines low, bitline precharge held off: the bench sources set the")
        L.append("* bitlines through 5 kOhm, as in the offset bench. With every wordline")
        L.append("* low a cell is its two pass devices on the bitlines, so the column is")
        L.append("* those devices on inner nodes at the stored levels.")
        for row in range(ROWS):
            left, right = ("0", "vdd") if row == CRITICAL_ROW else ("vdd", "0")
            L.append(f"xp{k}_{row}_l bl{k} 0 {left} 0 {PASS}")
            L.append(f"xp{k}_{row}_r blb{k} 0 {right} 0 {PASS}")
        L.append(f"cbl{k} bl{k} 0 5f")
        L.append(f"cblb{k} blb{k} 0 5f")
        for d in range(3):
            L.append(f"xdummy{k}_{d} vdd bld{k}_{d} blbd{k}_{d} vdd kr_precharge")
            L.append(f"cbld{k}_{d} bld{k}_{d} 0 5f")
            L.append(f"cblbd{k}_{d} blbd{k}_{d} 0 5f")
        L.append(f"xprecharge{k} vdd bl{k} blb{k} vdd kr_precharge")
        L.append(f"xdlprecharge{k} vdd dl{k} dlb{k} vdd kr_precharge")
        dummies = " ".join(f"bld{k}_{d} blbd{k}_{d}" for d in range(3))
        L.append(f"xmux{k} {dummies} bl{k} blb{k} dl{k} dlb{k} csel_off csel_off csel_off csel3 vdd 0 kr_colmux")
        L.append(f"xwrite{k} rdin wde dl{k} dlb{k} vdd 0 kr_write_driver")
        L.append(f"vbl{k} bl{k}_source 0 {{vdd-0.05}}")
        L.append(f"vblb{k} blb{k}_source 0 {{vdd-0.05}}")
        L.append(f"rbl{k} bl{k}_source bl{k} 5k")
        L.append(f"rblb{k} blb{k}_source blb{k} 5k")
        obs = " ".join(f"obs{4*k+i}" for i in range(4))
        L.append(f"xslice{k} dl{k} dlb{k} test_in_p test_in_n cut{k} inj{k} {obs} 0 bus sae dout{k} vdd 0 kr_sense_slice")
        L.append(f"xload{k} dout{k} 0 0 vbench vbench dout{k}_load sky130_fd_sc_hd__buf_2")
        L.append(f"cdout{k} dout{k} 0 10f")
        L.append("")
    L.append(".save v(tso) " + " ".join(f"v(dout{k})" for k in range(4)))
    L.append(".tran 10n 20u")
    L.append(".control")
    L.append("set num_threads=1")
    L.append(".endc")
    L.append(".end")
    with open(path, "w") as out:
        out.write("\n".join(L) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "bench/procedure.sp")
