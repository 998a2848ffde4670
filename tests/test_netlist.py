"""Netlist comparison tests."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "same_netlist.py")
BASE = os.path.join(CASES, "netlist_base.spice")


def compare(first, second):
    return subprocess.run([sys.executable, TOOL, first, second], capture_output=True, text=True)


def test_same_netlist_in_another_order_passes():
    result = compare(BASE, os.path.join(CASES, "netlist_reordered.spice"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "same netlist" in result.stdout, result.stdout


def test_changed_device_fails():
    for case, shown in (("netlist_swapped_net.spice", "XM1 OUTP INN TAIL"), ("netlist_wider.spice", "W=5.8")):
        result = compare(BASE, os.path.join(CASES, case))
        assert result.returncode == 1, f"{case}: {result.stdout}{result.stderr}"
        added = [line for line in result.stdout.splitlines() if line.startswith("+ ")]
        assert len(added) == 1 and shown in added[0], result.stdout


def test_changed_port_order_fails():
    result = compare(BASE, os.path.join(CASES, "netlist_port_order.spice"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "subcircuit lines differ" in result.stdout, result.stdout


def test_missing_file_and_missing_subcircuit_are_errors():
    for case in ("missing.spice", "netlist_no_subckt.spice"):
        result = compare(BASE, os.path.join(CASES, case))
        assert result.returncode == 2, f"{case}: {result.stdout}{result.stderr}"
        assert "error" in result.stderr, result.stderr


def test_redrawn_schematics_keep_their_netlists():
    for cell in ("lna", "mixer"):
        built = os.path.join(ROOT, "build", "netlists", f"{cell}.spice")
        assert os.path.isfile(built), f"no {built}; make netlists writes it"
        result = compare(os.path.join(CASES, f"{cell}.before.spice"), built)
        assert result.returncode == 0, result.stdout + result.stderr
