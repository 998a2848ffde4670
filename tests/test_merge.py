"""Finger merge tests."""

import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
TOOL = os.path.join(ROOT, "tools", "merge_fingers.py")


def run_merge(source):
    with tempfile.TemporaryDirectory() as folder:
        target = os.path.join(folder, "merged.spice")
        result = subprocess.run([sys.executable, TOOL, source, target], capture_output=True, text=True)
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
