"""Crossings aim and grid tests."""

import os
import sys
from collections import Counter

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))

from crossings import grid, missed_aims, point_name  # noqa: E402

ALL = ("iip3", "sparam", "noise")
GOOD = {"sparam.s11_max_db": "-10.5", "noise.nf_lna_db": "4.7", "iip3.iip3_dbm": "-10.5"}


def missed_figures(printed, temp=-40, benches=ALL):
    return [figure for figure, _, _ in missed_aims(benches, temp, printed)]


def test_aims_met_just_inside():
    assert missed_figures(GOOD) == [], missed_aims(ALL, -40, GOOD)

    # the bounds themselves are met
    edge = {"sparam.s11_max_db": "-10", "noise.nf_lna_db": "4.8", "iip3.iip3_dbm": "-11"}
    assert missed_figures(edge) == [], missed_aims(ALL, -40, edge)


def test_aims_missed_just_outside():
    for figure, value in (("sparam.s11_max_db", "-9.5"), ("noise.nf_lna_db", "4.9"),
                          ("iip3.iip3_dbm", "-11.5")):
        missed = missed_aims(ALL, -40, dict(GOOD, **{figure: value}))
        assert [line[0] for line in missed] == [figure], missed
        assert missed[0][2].startswith(value + " "), missed

    # a sign slip on S11 must not pass
    assert missed_figures(dict(GOOD, **{"sparam.s11_max_db": "10.5"})) == ["sparam.s11_max_db"]


def test_aims_state_their_bound():
    missed = missed_aims(ALL, -40, {})
    assert [aim for _, aim, _ in missed] == ["at most -10 dB", "at most 4.8 dB", "at least -11 dBm"], missed


def test_missing_figure_is_not_measured():
    for figure in GOOD:
        printed = {name: value for name, value in GOOD.items() if name != figure}
        missed = missed_aims(ALL, -40, printed)
        assert [(line[0], line[2]) for line in missed] == [(figure, "not measured")], missed


def test_garbled_figure_is_not_met():
    for text in ("-1O.5", "nan", "inf", ""):
        missed = missed_aims(ALL, -40, dict(GOOD, **{"noise.nf_lna_db": text}))
        assert [line[0] for line in missed] == ["noise.nf_lna_db"], (text, missed)
        assert "not a number" in missed[0][2], missed


def test_iip3_aim_only_when_cold():
    low = dict(GOOD, **{"iip3.iip3_dbm": "-11.5"})
    assert missed_figures(low, temp=-40) == ["iip3.iip3_dbm"]
    assert missed_figures(low, temp=85) == []

    # nor is a missing IIP3 judged at 85 C
    hot = {name: value for name, value in GOOD.items() if name != "iip3.iip3_dbm"}
    assert missed_figures(hot, temp=85) == []
    assert missed_figures(hot, temp=-40) == ["iip3.iip3_dbm"]


def test_aims_follow_the_benches_run():
    assert missed_aims(("comparator", "startup"), -40, {}) == []
    assert missed_figures({}, benches=("noise",)) == ["noise.nf_lna_db"]


def test_grid_counts_and_names():
    points = grid()
    names = [point.name for point in points]
    assert len(set(names)) == len(names), names
    counts = Counter(bench for point in points for bench in point.benches)
    assert counts == {"sparam": 40, "noise": 40, "iip3": 10, "comparator": 9, "startup": 9,
                      "conversion": 4, "selftest": 2, "powerdown": 2}, counts

    # iip3 only cold and low, conversion only at the current extremes
    assert all(point.temp == -40 and point.vdda == 1.62 for point in points if "iip3" in point.benches)
    conversion = sorted(point.name for point in points if "conversion" in point.benches)
    assert conversion == ["ff_85_1v98_low", "ff_m40_1v98_low", "ss_85_1v62_high", "ss_m40_1v62_high"]

    # the mixed supplies run the self-test and leakage alone
    mixed = {point.name: point for point in points if point.vdda != point.vccd}
    assert sorted(mixed) == ["tt_27_a1v62_d1v98", "tt_27_a1v98_d1v62"], mixed
    assert mixed["tt_27_a1v98_d1v62"].vdda == 1.98 and mixed["tt_27_a1v98_d1v62"].vccd == 1.62
    assert all(point.benches == ("selftest", "powerdown") and point.rc is None for point in mixed.values())


def test_point_names():
    assert point_name("ss", -40, 1.62, 1.62, "high") == "ss_m40_1v62_high"
    assert point_name("tt", 27, 1.98, 1.62, None) == "tt_27_a1v98_d1v62"
    assert point_name("sf", 85, 1.8, 1.8, None) == "sf_85_1v80"
