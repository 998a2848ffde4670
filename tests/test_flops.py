"""Flip-flop list tests."""

import json
import os
import tempfile

from test_model import load_tool

NETLIST = """module sequencer (CLK, RST_N, DONE);
  sky130_fd_sc_hd__dfrtp_1 _894_ (
    .CLK(CLK),
    .D(_032_),
    .Q(DONE),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__nand2_1 _120_ (
    .A(x),
    .B(y),
    .Y(z)
  );
  sky130_fd_sc_hd__dfstp_2 \\cmp_sync[1]$_DFF_ (
    .CLK(CLK),
    .D(a),
    .Q(b),
    .SET_B(RST_N)
  );
endmodule
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def rtl_design(cells):
    return {"modules": {"sequencer": {
        "netnames": {"state": {"bits": [4, 5]}, "DONE": {"bits": [6]}, "$auto$1": {"bits": [7]}},
        "cells": cells}}}


def test_gate_flops_from_a_netlist():
    flops = load_tool("flops", "tb")
    print("flip-flops of a netlist with two flops, one escaped, and a gate", flush=True)
    with tempfile.TemporaryDirectory(prefix="flops_") as folder:
        bits = flops.gate_bits(write(folder, "gates.v", NETLIST))
        assert bits == ["dut._894_.Q", "dut.\\cmp_sync[1]$_DFF_ .Q"], bits

        # a flip-flop without an output pin is refused
        broken = NETLIST.replace("    .Q(DONE),\n", "")
        try:
            flops.gate_bits(write(folder, "broken.v", broken))
        except ValueError:
            return
    raise AssertionError("a flip-flop without Q was listed")


def test_rtl_flops_from_yosys_json():
    flops = load_tool("flops", "tb")
    print("flip-flops of an RTL view with a two-bit register, a flag and a gate", flush=True)
    cells = {"a": {"type": "$adff", "connections": {"Q": [4, 5]}},
             "b": {"type": "$dff", "connections": {"Q": [6]}},
             "c": {"type": "$and", "connections": {"Y": [7]}}}
    with tempfile.TemporaryDirectory(prefix="flops_") as folder:
        bits = flops.rtl_bits(write(folder, "rtl.json", json.dumps(rtl_design(cells))))
        assert bits == ["dut.state[0]", "dut.state[1]", "dut.DONE"], bits

        # a flip-flop on an unnamed net, and a design without the module, are refused
        cells["d"] = {"type": "$dff", "connections": {"Q": [7]}}
        for design in (rtl_design(cells), {"modules": {}}):
            try:
                flops.rtl_bits(write(folder, "bad.json", json.dumps(design)))
            except ValueError:
                continue
            raise AssertionError(f"{design} was listed")
