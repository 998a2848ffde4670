"""Sequencer window arithmetic tests."""

import contextlib
import io
import os
import tempfile

from test_lncmeas import CASES, ROOT
from test_model import load_tool



def load_windows():
    return load_tool("windows", "tb")


def quiet_main(module):
    with contextlib.redirect_stdout(io.StringIO()) as output:
        code = module.main()
    return code, output.getvalue()


def test_bounds_round_down_from_the_rtl():
    windows = load_windows()
    print("window bounds at N = 16 and 50 from the RTL's fractions", flush=True)
    # (24 * 16 + 62) / 64 = 6.97 and (31 * 16 + 10) / 64 = 7.91, both rounded down
    assert windows.bounds(16)["low_mid"] == (6, 7), windows.bounds(16)
    assert windows.bounds(50)["low_mid"] == (19, 24), windows.bounds(50)
    assert windows.bounds(16)["high_mid"] == (4, 12), windows.bounds(16)


def test_shipped_windows_hold_the_band():
    windows = load_windows()
    print("window arithmetic of the RTL over 10 to 50 MHz", flush=True)
    code, output = quiet_main(windows)
    assert code == 0 and "window_band_failures = 0" in output, output


def test_windows_moved_into_the_pulse_fail():
    windows = load_windows()
    print("a low window moved onto the pulse, and a high window halved", flush=True)
    windows.FRACTIONS["low_mid_first"] = (3, 0)
    windows.FRACTIONS["low_mid_last"] = (6, 0)
    code, output = quiet_main(windows)
    assert code == 1 and "window_band_failures = 0" not in output, output

    windows = load_windows()
    windows.FRACTIONS["high_edge_before"] = (8, 64)
    windows.FRACTIONS["high_edge_after"] = (8, 32)
    code, output = quiet_main(windows)
    assert code == 1 and "window_band_failures = 0" not in output, output


def test_missing_bound_is_refused():
    windows = load_windows()
    print("an RTL without one of the window bounds", flush=True)
    with open(os.path.join(ROOT, "rtl", "sequencer.sv")) as handle:
        lines = handle.readlines()
    kept = [line for line in lines if "wire [6:0] high_mid_last = scaled(" not in line]
    assert len(kept) == len(lines) - 1, "the RTL has no single high_mid_last bound to drop"
    with tempfile.TemporaryDirectory(prefix="windows_") as folder:
        path = os.path.join(folder, "sequencer.sv")
        with open(path, "w") as handle:
            handle.writelines(kept)
        try:
            windows.read_bounds(path)
        except ValueError:
            pass
        else:
            raise AssertionError("an RTL without high_mid_last was read")
    try:
        windows.read_bounds(os.path.join(CASES, "no_such_sequencer.sv"))
    except OSError:
        return
    raise AssertionError("a missing RTL was read")
