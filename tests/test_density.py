"""Current-density measurement tests."""

import importlib.util
import os
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("current_density", os.path.join(ROOT, "tools", "current_density.py"))
density = importlib.util.module_from_spec(spec)
spec.loader.exec_module(density)


def make_gds(folder, with_via2=True):
    """Write a GDS with net A (1.2 um of m2, six via2 cuts onto 0.6 um of m3 and two m2 stubs),
    net B (0.5 um of m2 beside it) and an unlabelled net of 0.8 um of m2."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    layer = {name: layout.layer(*density.LAYERS[name]) for name in ("m2", "via2", "m3")}
    text = layout.layer(*density.TEXTS["m2"])
    box = lambda x1, y1, x2, y2: db.DBox(x1, y1, x2, y2)
    shapes = top.shapes
    shapes(layer["m2"]).insert(box(0, 0, 10, 1.2))
    shapes(layer["m2"]).insert(box(0, -3, 0.4, 0))
    shapes(layer["m2"]).insert(box(6, -3, 7, 0))
    shapes(layer["m3"]).insert(box(0.5, 0.3, 3.5, 0.9))
    if with_via2:
        for index in range(6):
            x = 1.0 + 0.4 * index
            shapes(layer["via2"]).insert(box(x, 0.5, x + 0.2, 0.7))
    shapes(layer["m2"]).insert(box(0, 2.0, 10, 2.5))
    shapes(layer["m2"]).insert(box(0, 4.0, 10, 4.8))
    shapes(text).insert(db.DText("A", db.DTrans(db.DVector(5, 0.6))))
    shapes(text).insert(db.DText("B", db.DTrans(db.DVector(5, 2.2))))
    path = os.path.join(folder, "known.gds")
    layout.write(path)
    return path


def raises(function, *arguments):
    try:
        function(*arguments)
    except density.DensityError as error:
        return str(error)
    raise AssertionError(f"{function.__name__} accepted {arguments}")


def line(kind, layer, net, probes, mode):
    return density.Line("test", "probe", density.current("x", "x"), kind, layer, net, probes, mode)


def test_limits_come_from_the_lef():
    limits = density.read_limits(os.path.join(CASES, "density_tech.lef"))
    assert limits == {"mcon": 0.36, "m1": 2.8, "via1": 0.29, "m2": 2.8, "via2": 0.48, "m3": 6.8, "via3": 0.48,
                      "m4": 6.8}, limits
    assert "met3" in raises(density.read_limits, os.path.join(CASES, "density_no_met3.lef"))
    assert "cannot read" in raises(density.read_limits, os.path.join(CASES, "no_such.lef"))


def test_known_width_and_cut_count():
    with tempfile.TemporaryDirectory() as folder:
        nets = density.Nets(make_gds(folder))
        widths = nets.widths("m2", "A", (5, -1, 5, 3))
        assert len(widths) == 1 and abs(widths[0] - 1.2) < 1e-6, widths
        widths = nets.widths("m2", "B", (5, -1, 5, 3))
        assert len(widths) == 1 and abs(widths[0] - 0.5) < 1e-6, widths
        widths = nets.widths("m3", "A", (2, -1, 2, 3))
        assert len(widths) == 1 and abs(widths[0] - 0.6) < 1e-6, widths
        assert nets.cuts("via2", "A", (0, 0, 10, 1.2)) == 6
        assert nets.cuts("via2", "A", (0.8, 0, 2.1, 1.2)) == 3
        assert nets.cuts("via2", "B", (0, 0, 10, 3)) == 0
        widths = nets.widths("m2", ("m2", 5, 4.4), (5, -1, 5, 6))
        assert len(widths) == 1 and abs(widths[0] - 0.8) < 1e-6, widths


def test_seed_on_a_port_net_or_on_nothing_fails():
    with tempfile.TemporaryDirectory() as folder:
        nets = density.Nets(make_gds(folder))
        assert "port net A" in raises(nets.net, ("m3", 2.0, 0.6))
        assert "no m2" in raises(nets.net, ("m2", 20.0, 20.0))
        assert "0 nets labelled C" in raises(nets.net, "C")


def test_missing_layer_fails():
    with tempfile.TemporaryDirectory() as folder:
        nets = density.Nets(make_gds(folder, with_via2=False))
        assert "no via2" in raises(nets.cuts, "via2", "A", (0, 0, 10, 1.2))
        assert "no layout" in raises(density.Nets, os.path.join(folder, "none.gds"))


def test_empty_probe_fails():
    with tempfile.TemporaryDirectory() as folder:
        nets = density.Nets(make_gds(folder))
        assert "crosses no m2" in raises(density.measure, nets, line("width", "m2", "A", [(20, -1, 20, 3)], "sum"))
        assert "holds no via2" in raises(density.measure, nets,
                                         line("cuts", "via2", "A", [(0, 0, 10, 1.2), (5, 0, 9, 1.2)], "each"))


def test_modes_take_the_least_in_either_order():
    with tempfile.TemporaryDirectory() as folder:
        nets = density.Nets(make_gds(folder))
        three, two = (0.8, 0, 2.1, 1.2), (2.2, 0, 2.9, 1.2)
        for boxes in ([three, two], [two, three]):
            assert density.measure(nets, line("cuts", "via2", "A", boxes, "each"))[0] == 2
            assert density.measure(nets, line("cuts", "via2", "A", boxes, "sum"))[0] == 5
        for probe in ((-1, -1, 8, -1), (8, -1, -1, -1)):
            least = density.measure(nets, line("width", "m2", "A", [probe], "piece"))[0]
            total = density.measure(nets, line("width", "m2", "A", [probe], "sum"))[0]
            assert abs(least - 0.4) < 1e-6 and abs(total - 1.4) < 1e-6, (least, total)


def test_ratio_known_answer():
    assert abs(density.ratio(2.8, 1.0, 2.8) - 1.0) < 1e-12
    assert abs(density.ratio(1.4, 1.0, 2.8) - 0.5) < 1e-12
    assert abs(density.ratio(0.96, 4, 0.48) - 0.5) < 1e-12
    assert "not positive" in raises(density.ratio, 1.0, 0.0, 2.8)


def test_branch_current_takes_the_worse_state():
    for first, second in ((1e-3, 2e-3), (2e-3, 1e-3)):
        currents = {"x_a": first, "x_b": second, "y_a": 3e-3, "y_b": 0.5e-3}
        both = density.current("x and y", "x", "y")
        largest = density.current("larger of x and y", "x", "y", largest=True)
        half = density.current("half of x", "x", factor=0.5)
        assert abs(density.branch_current(both, currents) - (first + 3e-3) * 1e3) < 1e-9
        assert abs(density.branch_current(largest, currents) - 3.0) < 1e-9
        assert abs(density.branch_current(half, currents) - 1.0) < 1e-9


def test_currents_are_read_as_magnitudes():
    names = ["m1p_a", "m1p_b", "mx1_a", "mx1_b", "mx2_a", "mx2_b"]
    found = density.read_currents(os.path.join(CASES, "density_op.log"), names)
    assert abs(found["m1p_a"] - 2.643227e-3) < 1e-12, found
    assert abs(found["mx2_b"] - 1.516014e-3) < 1e-12, found


def test_missing_or_garbled_current_fails():
    names = ["m1p_a", "m1p_b", "mx1_a", "mx1_b", "mx2_a", "mx2_b"]
    assert "prints no mx2_b" in raises(density.read_currents, os.path.join(CASES, "density_op_missing.log"), names)
    assert "mx2_b reads" in raises(density.read_currents, os.path.join(CASES, "density_op_garbled.log"), names)
    assert "not finite" in raises(density.read_currents, os.path.join(CASES, "density_op_nan.log"), names)
    assert "cannot read" in raises(density.read_currents, os.path.join(CASES, "no_such.log"), names)


def test_supply_currents_must_add_up():
    fed = (*density.LNA_VDDA, "m5p", "m5n")
    share = 1e-4 * len(density.LNA_VSS) / len(fed)
    currents = {f"{name}_{state}": 1e-4 for name in density.LNA_VSS for state in ("a", "b")}
    currents.update({f"{name}_{state}": share for name in fed for state in ("a", "b")})
    density.check_sums(currents)
    currents["m1p_b"] *= 2
    assert "state b" in raises(density.check_sums, currents)


def test_deck_prints_every_current_in_both_states():
    text = density.deck()
    for name in (*density.DEVICES, *density.RESISTORS):
        for state in ("a", "b"):
            assert f"print {name}_{state}\n" in text, name
    assert text.index("alterparam state=1") < text.index("print m1p_b"), "state B is printed before it is set"
