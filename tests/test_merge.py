"""Finger merge tests."""

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "merge_fingers.py")
REMOVE_MIM = "--remove-mim-overlap"


def run_merge(source, *options):
    with tempfile.TemporaryDirectory() as folder:
        target = os.path.join(folder, "merged.spice")
        result = subprocess.run([sys.executable, TOOL, *options, source, target], capture_output=True, text=True)
        text = open(target).read() if os.path.exists(target) else ""
    return result, text


def transistors(text, length):
    found = []
    for line in text.splitlines():
        words = line.split()
        parameters = dict(word.split("=") for word in words if "=" in word)
        if words and "fet" in line and parameters.get("l") == length:
            found.append((" ".join(words[1:5]), parameters))
    return found


def test_merge_joins_fingers_in_either_orientation():
    result, text = run_merge(os.path.join(CASES, "fingers.spice"))
    assert result.returncode == 0, result.stderr
    found = transistors(text, "0.15")
    assert len(found) == 1 and found[0][0] == "D G S B", found
    merged = found[0][1]
    assert merged["w"] == "15" and merged["nf"] == "3" and merged["l"] == "0.15", merged
    # the flipped finger's source area counts as drain area
    assert merged["ad"] == "3" and merged["as"] == "7", merged
    assert merged["pd"] == "12" and merged["ps"] == "20", merged


def test_merge_keeps_other_lengths_and_passives_and_drops_dummies():
    result, text = run_merge(os.path.join(CASES, "fingers.spice"))
    assert result.returncode == 0, result.stderr
    assert text.count("sky130_fd_pr__nfet_01v8") == 2, text
    assert "l=0.5" in text and "nf=1" in text, text
    assert "B B B B" not in text, text
    assert "X5 D S B sky130_fd_pr__res_high_po_1p41 l=10.5" in text, text
    assert "C0 D B 1.5e-15" in text, text
    assert text.index(".subckt") < text.index("XM") < text.index(".ends"), text


def test_merge_refuses_bad_input():
    with tempfile.TemporaryDirectory() as folder:
        garbled = os.path.join(folder, "garbled.spice")
        with open(garbled, "w") as handle:
            handle.write(".subckt cell D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=five l=0.15\n.ends\n")
        no_width = os.path.join(folder, "no_width.spice")
        with open(no_width, "w") as handle:
            handle.write(".subckt cell D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n")
        no_subckt = os.path.join(folder, "no_subckt.spice")
        with open(no_subckt, "w") as handle:
            handle.write("X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
        cases = [garbled, no_width, no_subckt, os.path.join(folder, "missing.spice")]
        results = [run_merge(path)[0] for path in cases]
    for path, result in zip(cases, results):
        assert result.returncode != 0, f"{os.path.basename(path)} was merged"
        assert "error" in result.stderr, result.stderr


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            found[words[0]] = (words[1], words[2], float(words[3]))
    return found


def assert_capacitor(found, name, nets, farads):
    assert name in found, found
    first, second, value = found[name]
    assert (first, second) == nets, found[name]
    assert abs(value - farads) < 1e-18, f"{name} is {value * 1e15:.4f} fF, expected {farads * 1e15:.4f} fF"


def test_mim_overlap_is_taken_off_its_plate_capacitor():
    result, text = run_merge(os.path.join(CASES, "mim_one.spice"), REMOVE_MIM)
    assert result.returncode == 0, result.stderr
    found = capacitors(text)
    # 84.03 aF/um^2 over 10 x 20 um is 16.806 fF
    assert_capacitor(found, "C0", ("TOP", "BOT"), 3.194e-15)
    assert "C1 TOP VSS 3.5e-15" in text, text
    assert "X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 l=20 w=10" in text, text
    assert "XM" in text and "nf=1" in text, text
    assert "X1 sky130_fd_pr__cap_mim_m3_1 200 um^2 between TOP and BOT: 16.806 fF removed" in result.stdout, \
        result.stdout


def test_mim_overlap_is_kept_unless_asked_for():
    result, text = run_merge(os.path.join(CASES, "mim_one.spice"))
    assert result.returncode == 0, result.stderr
    assert "C0 TOP BOT 2e-14" in text, text
    assert "between TOP and BOT: 16.806 fF of plate overlap kept" in result.stdout, result.stdout


def test_mim_plate_capacitor_in_the_other_order():
    result, text = run_merge(os.path.join(CASES, "mim_swapped.spice"), REMOVE_MIM)
    assert result.returncode == 0, result.stderr
    assert_capacitor(capacitors(text), "C0", ("BOT", "TOP"), 3.194e-15)


def test_two_mims_on_different_nets():
    result, text = run_merge(os.path.join(CASES, "mim_two.spice"), REMOVE_MIM)
    assert result.returncode == 0, result.stderr
    found = capacitors(text)
    # 8.403 fF from 10 x 10 um, and 33.612 fF from two of 10 x 20 um
    assert_capacitor(found, "C0", ("A", "B"), 3.597e-15)
    assert_capacitor(found, "C1", ("VSS", "B"), 6.388e-15)
    assert_capacitor(found, "C2", ("A", "VSS"), 5e-15)
    assert result.stdout.count("removed") == 2, result.stdout


def test_second_mim_takes_metal_5_over_metal_4():
    result, text = run_merge(os.path.join(CASES, "mim_second.spice"), REMOVE_MIM)
    assert result.returncode == 0, result.stderr
    # 68.33 aF/um^2 over 10 x 10 um is 6.833 fF
    assert_capacitor(capacitors(text), "C0", ("TOP", "BOT"), 3.167e-15)


def test_mim_with_both_plates_on_one_net_removes_nothing():
    result, text = run_merge(os.path.join(CASES, "mim_shorted.spice"), REMOVE_MIM)
    assert result.returncode == 0, result.stderr
    assert "C0 A VSS 1e-15" in text, text
    assert "X1 sky130_fd_pr__cap_mim_m3_1 on VSS alone: nothing removed" in result.stdout, result.stdout


def test_mim_refuses_missing_small_and_garbled_input():
    cases = {
        "mim_missing.spice": "no extracted capacitor between MIM nets TOP and BOT",
        "mim_small.spice": "is 10.000 fF, below the 16.806 fF plate overlap",
        "mim_garbled.spice": "MIM without exactly two nets",
        "mim_metres.spice": "not in microns",
    }
    for case, message in cases.items():
        print(f"  {case}", flush=True)
        result, _ = run_merge(os.path.join(CASES, case), REMOVE_MIM)
        assert result.returncode == 1, f"{case} was merged: {result.stdout}"
        assert message in result.stderr, result.stderr


def run_wiring(source):
    return subprocess.run([sys.executable, TOOL, "--wiring", source], capture_output=True, text=True)


def test_wiring_sums_the_capacitors_and_each_net():
    result = run_wiring(os.path.join(CASES, "wiring.spice"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].endswith("wiring capacitance 4.00 fF"), result.stdout
    assert lines[1:] == ["  A 3.50 fF", "  B 1.50 fF", "  VSS 3.00 fF"], result.stdout


def test_wiring_refuses_bad_input():
    for case in ("wiring_garbled.spice", "wiring_none.spice", "netlist_no_subckt.spice", "missing.spice"):
        print(f"  {case}", flush=True)
        result = run_wiring(os.path.join(CASES, case))
        assert result.returncode == 1, f"{case}: {result.stdout}"
        assert "error" in result.stderr, result.stderr
