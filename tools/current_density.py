#!/usr/bin/env python3
"""Current density of the drawn blocks."""

import argparse
import glob
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import namedtuple

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TECH_LEF = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
REPORT = "doc/current_density.rst"
FOLDER = "build/density"
BENCH = "density_op"
CORNER = "ff_hot"
GDS = {"lna": "build/layout/lna.gds", "mixer": "build/layout/mixer.gds"}

# GDS layer and datatype of each conductor, its label text, and the LEF layer that gives its limit
LAYERS = {"li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
          "m3": (70, 20), "via3": (70, 44), "m4": (71, 20)}
TEXTS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
CAPM = (89, 44)
CUTS = ("mcon", "via1", "via2", "via3")
LEF_NAMES = {"mcon": "mcon", "m1": "met1", "via1": "via", "m2": "met2", "via2": "via2", "m3": "met3",
             "via3": "via3", "m4": "met4"}
CONNECTIONS = (("li", "mcon"), ("mcon", "m1"), ("m1", "via1"), ("via1", "m2"), ("m2", "via2"), ("via2", "m3"),
               ("m3", "via3"), ("via3", "m4"))

PRINTED = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class DensityError(ValueError):
    """A layout, a current or a limit that cannot be measured safely."""


# Probes
# A probe is a list of lines (x1, y1, x2, y2) across a conductor or of boxes over a cut array, on one
# layer and one net. Mode "sum" treats the probes as one cut set that the whole current crosses,
# "each" holds every probe to the whole current alone, and "piece" every conductor that a line crosses.
Line = namedtuple("Line", "cell branch current kind layer net probes mode")
Current = namedtuple("Current", "text names factor largest")


def current(text, *names, factor=1.0, largest=False):
    """A branch current: the sum of the named currents, or the largest of them, times a factor."""
    return Current(text, names, factor, largest)


def read_limits(path):
    """Return {layer: DC density} from a technology LEF, in mA/um for wires and mA a cut."""
    try:
        text = open(path).read()
    except OSError as error:
        raise DensityError(f"cannot read the technology LEF: {error}") from None
    found = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)(.*?)^END\s+\1\b", text, re.MULTILINE | re.DOTALL):
        match = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([-+0-9.eE]+)\s*;", body)
        if match:
            found[name] = float(match.group(1))
    limits = {}
    for layer, lef_name in LEF_NAMES.items():
        value = found.get(lef_name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise DensityError(f"{path} gives no DC current density for {lef_name}")
        limits[layer] = value
    return limits


class Nets:
    """Conductors of a GDS by net, traced from first-level interconnect to fourth metal."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise DensityError(f"no layout {path}")
        self.path = path
        self.layout = db.Layout()
        self.layout.read(path)
        top = self.layout.top_cells()
        if len(top) != 1:
            raise DensityError(f"{path} has {len(top)} top cells")
        self.top = top[0]
        self.top.flatten(True)
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.regions = {}
        present = {(info.layer, info.datatype) for info in map(self.layout.get_info, self.layout.layer_indexes())}
        self.missing = {name for name, number in LAYERS.items() if number not in present}
        for name, number in LAYERS.items():
            region = self.l2n.make_layer(self.layout.layer(*number), f"{name}_all" if name == "via3" else name)
            self.regions[name] = region
        # A via3 cut over a MIM joins its top plate to fourth metal, not third metal.
        capm = self.l2n.make_layer(self.layout.layer(*CAPM), "capm")
        self.regions["via3"] = self.regions["via3"] - capm
        self.l2n.register(self.regions["via3"], "via3")
        for name in LAYERS:
            self.l2n.connect(self.regions[name])
        for lower, upper in CONNECTIONS:
            self.l2n.connect(self.regions[lower], self.regions[upper])
        for name, number in TEXTS.items():
            texts = self.l2n.make_text_layer(self.layout.layer(*number), f"{name}_text")
            self.l2n.connect(self.regions[name], texts)
        self.l2n.extract_netlist()
        self.cache = {}

    def layer(self, name):
        if name not in LAYERS:
            raise DensityError(f"unknown layer {name}")
        if name in self.missing:
            raise DensityError(f"{self.path} holds no {name} ({LAYERS[name][0]}/{LAYERS[name][1]})")
        return self.regions[name]

    def net(self, seed):
        """Return the net of a port label's name, or of the point (layer, x, y) on a conductor."""
        if seed in self.cache:
            return self.cache[seed]
        if isinstance(seed, str):
            nets = [net for net in self.l2n.netlist().top_circuits()[0].each_net() if net.name == seed]
            if len(nets) != 1:
                raise DensityError(f"{self.path} has {len(nets)} nets labelled {seed}")
            net = nets[0]
        else:
            layer, x, y = seed
            net = self.l2n.probe_net(self.layer(layer), db.DPoint(x, y))
            if net is None:
                raise DensityError(f"{self.path} has no {layer} at ({x}, {y})")
            if net.name:
                raise DensityError(f"{self.path}: the {layer} at ({x}, {y}) is on port net {net.name}")
        self.cache[seed] = net
        return net

    def shapes(self, layer, seed):
        return self.l2n.shapes_of_net(self.net(seed), self.layer(layer), True)

    def widths(self, layer, seed, line):
        """Return the length of each piece of the net's conductor on the line, in um."""
        x1, y1, x2, y2 = (round(value / self.dbu) for value in line)
        edges = db.Edges([db.Edge(x1, y1, x2, y2)]) & self.shapes(layer, seed).merged()
        return [edge.length() * self.dbu for edge in edges.merged().each()]

    def cuts(self, layer, seed, box):
        """Return the number of the net's cuts whose centres lie in the box."""
        x1, y1, x2, y2 = box
        area = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        return sum(1 for polygon in self.shapes(layer, seed).each()
                   if area.contains(polygon.bbox().center().to_dtype(self.dbu)))


def measure(nets, line):
    """Return (measured value, how it was read) of one line: um of conductor or a count of cuts."""
    values = []
    for probe in line.probes:
        if line.kind == "width":
            pieces = nets.widths(line.layer, line.net, probe)
            if not pieces:
                raise DensityError(f"{line.cell}: {line.branch}: the line {probe} crosses no {line.layer}")
            values.append(pieces)
        else:
            count = nets.cuts(line.layer, line.net, probe)
            if count == 0:
                raise DensityError(f"{line.cell}: {line.branch}: the box {probe} holds no {line.layer} cut")
            values.append([count])
    noun = "box" if line.kind == "cuts" else "line"
    plural = lambda count, word: f"{count} {word}{'' if count == 1 else ('es' if word == 'box' else 's')}"
    if line.mode == "sum":
        if line.kind == "cuts":
            return sum(sum(pieces) for pieces in values), f"in {plural(len(values), noun)}"
        return sum(sum(pieces) for pieces in values), f"{plural(sum(map(len, values)), 'piece')} together"
    if line.mode == "each":
        totals = [sum(pieces) for pieces in values]
        return min(totals), f"least of {plural(len(totals), noun)}"
    if line.mode == "piece":
        pieces = [piece for group in values for piece in group]
        return min(pieces), f"least of {plural(len(pieces), 'piece')}"
    raise DensityError(f"{line.cell}: {line.branch}: unknown mode {line.mode}")


def read_currents(path, names):
    """Return {name: amperes} from the printed lines of an operating-point run, magnitudes."""
    try:
        text = open(path).read()
    except OSError as error:
        raise DensityError(f"cannot read the operating point: {error}") from None
    found = {}
    for match in map(PRINTED.match, text.splitlines()):
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise DensityError(f"{path}: {match.group(1)} reads '{match.group(2)}'") from None
            if not math.isfinite(value):
                raise DensityError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = abs(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise DensityError(f"{path} prints no {', '.join(missing)}")
    return found


def branch_current(spec, currents):
    """Return the current of a line in mA, in the worse of the two parked states."""
    worst = 0.0
    for state in ("a", "b"):
        values = [currents[f"{name}_{state}"] for name in spec.names]
        worst = max(worst, max(values) if spec.largest else sum(values))
    return 1e3 * worst * spec.factor


def ratio(value, measured, limit):
    if measured <= 0 or limit <= 0:
        raise DensityError("a measured conductor or a limit is not positive")
    return value / (measured * limit)


# Operating point
# The whole converter at the corner through signoff's header and cells, high-linearity setting, with the
# switches parked in state A and then in state B, so that each switch's worst current is seen.
DEVICES = {
    "m1p": "xlna.xm1p.msky130_fd_pr__nfet_01v8", "m1n": "xlna.xm1n.msky130_fd_pr__nfet_01v8",
    "m2p": "xlna.xm2p.msky130_fd_pr__pfet_01v8_hvt", "m2n": "xlna.xm2n.msky130_fd_pr__pfet_01v8_hvt",
    "m3": "xlna.xm3.msky130_fd_pr__pfet_01v8_hvt", "m4": "xlna.xm4.msky130_fd_pr__nfet_01v8",
    "m5p": "xlna.xm5p.msky130_fd_pr__nfet_01v8", "m5n": "xlna.xm5n.msky130_fd_pr__nfet_01v8",
    "m7p": "xlna.xm7p.msky130_fd_pr__nfet_01v8", "m7n": "xlna.xm7n.msky130_fd_pr__nfet_01v8",
    "msbp": "xlna.xmsbp.msky130_fd_pr__nfet_01v8", "msbn": "xlna.xmsbn.msky130_fd_pr__nfet_01v8",
    "mscp": "xlna.xmscp.msky130_fd_pr__nfet_01v8", "mscn": "xlna.xmscn.msky130_fd_pr__nfet_01v8",
    "mx1": "xmixer.xm1.msky130_fd_pr__nfet_01v8", "mx2": "xmixer.xm2.msky130_fd_pr__nfet_01v8",
    "mx3": "xmixer.xm3.msky130_fd_pr__nfet_01v8", "mx4": "xmixer.xm4.msky130_fd_pr__nfet_01v8",
}
RESISTORS = {"rsp": "xlna.xrsp", "rsn": "xlna.xrsn", "rhp": "xlna.xrhp", "rhn": "xlna.xrhn",
             "rlp": "xlna.xrlp", "rln": "xlna.xrln", "rx1": "xmixer.xr1", "rx2": "xmixer.xr2"}

DECK_HEAD = """\
* Operating point for the current-density record

.include $ROOT/build/netlists/bias.spice
.include $ROOT/build/netlists/lna.spice
.include $ROOT/build/netlists/mixer.spice
.include $ROOT/build/netlists/lo_buffer.spice
.include $ROOT/build/netlists/if_buffer.spice
.include $ROOT/build/netlists/comparator.spice
.include $ROOT/spice/lnc.spice
.include $ROOT/benches/models/balun.spice
.include $ROOT/benches/models/if_load.spice

.param vdd=1.8
.param state=0

* supplies, high-linearity setting, switches parked, no RF and the LO held low
vdda VDDA 0 {vdd}
ven EN 0 {vdd}
viset1 ISET1 0 {vdd}
viset0 ISET0 0 0
vpark PARK 0 {vdd}
vstate PARK_STATE 0 {state*vdd}
vrf emf 0 0
rport emf port 50 temp=16.85
xbalun port RFP RFN balun
vlo lo 0 0
rlop lo LOP 50
rlon lo LON 50
xdut VDDA 0 RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP ISET1 ISET0 lnc
xload IFP IFN if_load
ccmp CMP 0 5f

.control
"""


def deck():
    """Return the operating-point deck, which prints every current in each parked state."""
    lines = [DECK_HEAD.rstrip("\n")]
    for state, suffix in ((0, "a"), (1, "b")):
        if state:
            lines += ["alterparam state=1", "reset"]
        lines.append("op")
        for name, path in DEVICES.items():
            lines.append(f"let {name}_{suffix} = @m.xdut.xcore.{path}[id]")
        for name, path in RESISTORS.items():
            lines.append(f"let {name}_{suffix} = @r.xdut.xcore.{path}.rbody[i]")
        lines.append(f"let vdda_{suffix} = -i(vdda)")
        names = [*DEVICES, *RESISTORS, "vdda"]
        lines += [f"print {name}_{suffix}" for name in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run_operating_point():
    """Write the deck and its configuration, run it at the corner and return its log."""
    folder = os.path.join(ROOT, FOLDER)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "op.sp"), "w") as handle:
        handle.write(deck())
    with open(os.path.join(folder, "density.toml"), "w") as handle:
        handle.write(f'# Operating point for {REPORT}, written by tools/current_density.py\n\n'
                     f'include = "signoff/lnc.toml"\n\n[[bench]]\nname = "{BENCH}"\ndeck = "{FOLDER}/op.sp"\n')
    out = os.path.join(folder, "sim")
    shutil.rmtree(out, ignore_errors=True)
    # Device currents by @m name need the schematics, because signoff renumbers extracted devices.
    command = ["signoff", "sim", f"{FOLDER}/density.toml", BENCH, "--corner", CORNER, "--schematic", "--out",
               f"{FOLDER}/sim"]
    print(f"density: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    logs = glob.glob(os.path.join(out, "spec", BENCH, CORNER, "run.log"))
    if result.returncode != 0 or len(logs) != 1:
        raise DensityError(f"signoff sim exited with {result.returncode}: {result.stdout[-400:]}{result.stderr[-400:]}")
    return logs[0], command


# Branches
LNA_VSS = ("m1p", "m1n", "m7p", "m7n", "m4", "msbp", "msbn", "mscp", "mscn", "rlp", "rln")
LNA_VDDA = ("m2p", "m2n", "m3")

Y_P = 10.6
Y_OA, Y_OB = -8.3, -11.5
Y_H, Y_S, Y_W = -67.1, -74.5, -95.0
PMOS_BOX = (-44.4, Y_P - 2.1, 44.4, Y_P + 2.1)
NMOS_BOX = (-24.4, -2.6, 24.4, 2.6)


def input_side(side):
    """Lines of one side's input stage, P with its drains on the upper tracks and N on the lower."""
    s = 1 if side == "p" else -1
    drain = "XP" if s > 0 else "XN"
    seed = ("m4", -2.7 * s, 6.0)
    landings = (-2.7, 5.4) if s > 0 else (-5.4, 2.7)
    pmos = current(f"M2{side.upper()}", f"m2{side}")
    nmos = current(f"M1{side.upper()}", f"m1{side}")
    return [
        Line("lna", f"M2{side.upper()} drain strips", pmos, "width", "m1", seed,
             [(-44.2, Y_P + 1.2 * s, 44.2, Y_P + 1.2 * s)], "sum"),
        Line("lna", f"M2{side.upper()} drain strips", pmos, "cuts", "mcon", seed, [PMOS_BOX], "sum"),
        Line("lna", f"M2{side.upper()} drain strips to pads", pmos, "cuts", "via1", seed, [PMOS_BOX], "sum"),
        Line("lna", f"M2{side.upper()} drain pads to track", pmos, "cuts", "via2", seed, [PMOS_BOX], "sum"),
        Line("lna", f"PMOS drain track {drain}", pmos, "width", "m3", seed,
             [(-20.0, Y_P + 1.1 * s, -20.0, Y_P + 2.2 * s)], "each"),
        Line("lna", f"PMOS drain track to {drain} straps", pmos, "cuts", "via3", seed,
             [(x - 1.0, Y_P + 0.85 * s, x + 1.0, Y_P + 2.05 * s) for x in landings], "each"),
        Line("lna", f"{drain} straps between the rows", pmos, "width", "m4", seed, [(-7.0, 6.0, 7.0, 6.0)], "piece"),
        Line("lna", f"{drain} straps to NMOS drain track", nmos, "cuts", "via3", seed,
             [(x - 1.0, 0.95 * s, x + 1.0, 2.45 * s) for x in landings], "each"),
        Line("lna", f"NMOS drain track {drain}", nmos, "width", "m3", seed, [(-15.0, 1.5 * s, -15.0, 2.6 * s)], "each"),
        Line("lna", f"M1{side.upper()} drain track to pads", nmos, "cuts", "via2", seed, [NMOS_BOX], "sum"),
        Line("lna", f"M1{side.upper()} drain pads to strips", nmos, "cuts", "via1", seed, [NMOS_BOX], "sum"),
        Line("lna", f"M1{side.upper()} drain strips", nmos, "cuts", "mcon", seed, [NMOS_BOX], "sum"),
        Line("lna", f"M1{side.upper()} drain strips", nmos, "width", "m1", seed, [(-24.2, 1.6 * s, 24.2, 1.6 * s)], "sum"),
    ]


def output_side(side):
    """Lines of one side's output pair, setting resistors and switches; N is P mirrored about x = 0."""
    m = 1 if side == "p" else -1
    up = side.upper()
    net = lambda name: f"{name}{up}"
    out = net("OUT")
    so, sb, sh = ("m3", -9.0 * m, -40.0), ("m3", -12.6 * m, -85.0), ("m3", -11.4 * m, -85.0)
    pair = current(f"M5{up}", f"m5{side}")
    island = current(f"M5{up}, one island of two", f"m5{side}", factor=0.5)
    rs, rh = current(f"RS{up}", f"rs{side}"), current(f"RH{up}", f"rh{side}")
    msb, msc = current(f"MSB{up}", f"msb{side}"), current(f"MSC{up}", f"msc{side}")
    # the two islands of this side: (centre x, centre y, OUTx strap, SOx strap)
    islands = [(-6.45 * m, Y_OA, -6.6 * m, -9.0 * m), (6.45 * m, Y_OB, 7.8 * m, 10.2 * m)]
    boxes = [(x - 6.3, y - 1.0, x + 6.3, y + 1.0) for x, y, _, _ in islands]
    top_band = (Y_S + 2.15, Y_S + 2.95) if m > 0 else (Y_S + 1.1, Y_S + 1.9)
    high_band = (Y_H + 1.6, Y_H + 2.4) if m > 0 else (Y_H + 0.55, Y_H + 1.35)
    sb_band, sh_band, drain_band = (Y_S - 1.9, Y_S - 1.1), (Y_H - 1.35, Y_H - 0.55), (Y_W + 0.6, Y_W + 2.0)
    so_straps = (-9.0 * m, 10.2 * m)
    sw_b, sw_c = (-14.2 * m, Y_W - 3.1, -11.8 * m, Y_W + 3.1), (-10.8 * m, Y_W - 3.1, -9.2 * m, Y_W + 3.1)
    band = lambda x, y1, y2, half=0.6: (x - half, y1 + 0.05, x + half, y2 - 0.05)
    return [
        Line("lna", f"M5{up} drain strips", pair, "width", "m1", out,
             [(x - 6.3, y + 0.2, x + 6.3, y + 0.2) for x, y, _, _ in islands], "sum"),
        Line("lna", f"M5{up} drain strips", pair, "cuts", "mcon", out, boxes, "sum"),
        Line("lna", f"M5{up} drain strips to tracks", pair, "cuts", "via1", out, boxes, "sum"),
        Line("lna", f"M5{up} drain tracks", pair, "width", "m2", out,
             [(t + (0.6 if t < x else -0.6), y + 0.2, t + (0.6 if t < x else -0.6), y + 0.95)
              for x, y, t, _ in islands], "sum"),
        Line("lna", f"M5{up} drain tracks to {out} straps", pair, "cuts", "via2", out,
             [band(t, y + 0.3, y + 0.85) for x, y, t, _ in islands], "sum"),
        Line("lna", f"{out} strap to the pin", pair, "width", "m3", out,
             [(-7.6 * m, -80.0, -5.6 * m, -80.0)], "each"),
        Line("lna", f"{out} join track", island, "width", "m2", out,
             [(0.6 * m, -62.6 if m > 0 else -63.7, 0.6 * m, -61.4 if m > 0 else -62.5)], "each"),
        Line("lna", f"{out} straps to join track", island, "cuts", "via2", out,
             [band(x, -62.4, -61.6) if m > 0 else band(x, -63.5, -62.7) for x in (-6.6 * m, 7.8 * m)], "each"),
        Line("lna", f"M5{up} source strips", pair, "width", "m1", so,
             [(x - 6.3, y - 0.2, x + 6.3, y - 0.2) for x, y, _, _ in islands], "sum"),
        Line("lna", f"M5{up} source strips", pair, "cuts", "mcon", so, boxes, "sum"),
        Line("lna", f"M5{up} source strips to tracks", pair, "cuts", "via1", so, boxes, "sum"),
        Line("lna", f"M5{up} source tracks", pair, "width", "m2", so,
             [(t + (0.6 if t < x else -0.6), y - 0.95, t + (0.6 if t < x else -0.6), y - 0.2)
              for x, y, _, t in islands], "sum"),
        Line("lna", f"M5{up} source tracks to SO{up} straps", pair, "cuts", "via2", so,
             [band(t, y - 0.85, y - 0.3) for x, y, _, t in islands], "sum"),
        Line("lna", f"SO{up} straps", island, "width", "m3", so, [(-11.0, -40.0, 11.0, -40.0)], "piece"),
        Line("lna", f"SO{up} straps to resistor tracks", island, "cuts", "via2", so,
             [band(x, *b) for x in so_straps for b in (high_band, top_band)], "each"),
        Line("lna", f"SO{up} track over the RH heads", rh, "width", "m2", so,
             [(x, high_band[0] - 0.1, x, high_band[1] + 0.1) for x in (-6.0 * m, 0.0)], "each"),
        Line("lna", f"RH{up} upper head to track", rh, "cuts", "via1", so,
             [(-3.0 * m, high_band[0], -0.3 * m, high_band[1])], "each"),
        Line("lna", f"RH{up} upper head", rh, "cuts", "mcon", so, [(-3.1 * m, Y_H + 0.4, -0.2 * m, Y_H + 2.6)], "each"),
        Line("lna", f"RH{up} lower head", rh, "cuts", "mcon", sh, [(-3.1 * m, Y_H - 2.6, -0.2 * m, Y_H - 0.4)], "each"),
        Line("lna", f"RH{up} lower head to track", rh, "cuts", "via1", sh,
             [(-3.0 * m, sh_band[0], -0.3 * m, sh_band[1])], "each"),
        Line("lna", f"SH{up} track", rh, "width", "m2", sh, [(-6.0 * m, sh_band[0] - 0.1, -6.0 * m, sh_band[1] + 0.1)],
             "each"),
        Line("lna", f"SH{up} track to strap", rh, "cuts", "via2", sh, [band(-11.4 * m, *sh_band)], "each"),
        Line("lna", f"SH{up} strap", rh, "width", "m3", sh, [(-12.0 * m, -80.0, -10.8 * m, -80.0)], "each"),
        Line("lna", f"SH{up} strap to MSC{up} drain track", msc, "cuts", "via2", sh, [band(-11.4 * m, *drain_band)],
             "each"),
        Line("lna", f"MSC{up} drain track", msc, "width", "m2", sh,
             [(-10.6 * m, drain_band[0] - 0.1, -10.6 * m, drain_band[1] + 0.1)], "each"),
        Line("lna", f"MSC{up} drain track to strip", msc, "cuts", "via1", sh, [sw_c], "sum"),
        Line("lna", f"MSC{up} drain strip", msc, "cuts", "mcon", sh, [sw_c], "sum"),
        Line("lna", f"MSC{up} drain strip", msc, "width", "m1", sh, [(-10.8 * m, Y_W + 0.5, -9.2 * m, Y_W + 0.5)], "sum"),
        Line("lna", f"SO{up} track over the RS heads", rs, "width", "m2", so,
             [(x, top_band[0] - 0.1, x, top_band[1] + 0.1) for x in (-7.0 * m, 0.0)], "each"),
        Line("lna", f"RS{up} upper head to track", rs, "cuts", "via1", so,
             [(-5.1 * m, top_band[0], -1.1 * m, top_band[1])], "each"),
        Line("lna", f"RS{up} upper head", rs, "cuts", "mcon", so, [(-6.0 * m, Y_S + 0.95, -0.2 * m, Y_S + 3.1)], "each"),
        Line("lna", f"RS{up} lower head", rs, "cuts", "mcon", sb, [(-6.0 * m, Y_S - 3.1, -0.2 * m, Y_S - 0.95)], "each"),
        Line("lna", f"RS{up} lower head to track", rs, "cuts", "via1", sb,
             [(-5.1 * m, sb_band[0], -1.1 * m, sb_band[1])], "each"),
        Line("lna", f"SB{up} track", rs, "width", "m2", sb, [(-8.0 * m, sb_band[0] - 0.1, -8.0 * m, sb_band[1] + 0.1)],
             "each"),
        Line("lna", f"SB{up} track to strap", rs, "cuts", "via2", sb, [band(-12.6 * m, *sb_band)], "each"),
        Line("lna", f"SB{up} strap", rs, "width", "m3", sb, [(-13.2 * m, -78.0, -12.0 * m, -78.0)], "each"),
        Line("lna", f"SB{up} strap to MSB{up} drain track", msb, "cuts", "via2", sb, [band(-12.6 * m, *drain_band)],
             "each"),
        Line("lna", f"MSB{up} drain track", msb, "width", "m2", sb,
             [(-13.1 * m, drain_band[0] - 0.1, -13.1 * m, drain_band[1] + 0.1)], "each"),
        Line("lna", f"MSB{up} drain track to strips", msb, "cuts", "via1", sb, [sw_b], "sum"),
        Line("lna", f"MSB{up} drain strips", msb, "cuts", "mcon", sb, [sw_b], "sum"),
        Line("lna", f"MSB{up} drain strips", msb, "width", "m1", sb, [(-14.2 * m, Y_W + 0.5, -11.8 * m, Y_W + 0.5)], "sum"),
        Line("lna", f"MSB{up} source strips", msb, "width", "m1", "VSS", [(-14.2 * m, Y_W - 0.5, -11.8 * m, Y_W - 0.5)],
             "sum"),
        Line("lna", f"MSB{up} source strips", msb, "cuts", "mcon", "VSS", [sw_b], "sum"),
        Line("lna", f"MSB{up} source strips to VSS track", msb, "cuts", "via1", "VSS", [sw_b], "sum"),
        Line("lna", f"MSC{up} source strips", msc, "width", "m1", "VSS", [(-10.8 * m, Y_W - 0.5, -9.2 * m, Y_W - 0.5)],
             "sum"),
        Line("lna", f"MSC{up} source strips", msc, "cuts", "mcon", "VSS", [sw_c], "sum"),
        Line("lna", f"MSC{up} source strips to VSS track", msc, "cuts", "via1", "VSS", [sw_c], "sum"),
    ]


def lna_lines():
    stage = current("M2P and M2N", "m2p", "m2n")
    sink = current("M1P and M1N", "m1p", "m1n")
    switches = current("MSBP, MSBN, MSCP and MSCN", "msbp", "msbn", "mscp", "mscn")
    vdda = current("LNA VDDA", *LNA_VDDA)
    vss = current("LNA VSS", *LNA_VSS)
    lines = input_side("p") + input_side("n") + [
        Line("lna", "M2 source strips", stage, "width", "m1", "VDDA", [(-44.2, Y_P + 0.7, 44.2, Y_P + 0.7)], "sum"),
        Line("lna", "M2 source strips", stage, "cuts", "mcon", "VDDA", [PMOS_BOX], "sum"),
        Line("lna", "M2 source strips to pads", stage, "cuts", "via1", "VDDA", [PMOS_BOX], "sum"),
        Line("lna", "M2 source pads to track", stage, "cuts", "via2", "VDDA", [PMOS_BOX], "sum"),
        Line("lna", "PMOS source track to the VDDA risers", stage, "width", "m3", "VDDA",
             [(x, Y_P - 0.9, x, Y_P + 0.9) for x in (-45.0, 45.0)], "each"),
        Line("lna", "VDDA risers", vdda, "width", "m3", "VDDA", [(-49.0, 40.0, 49.0, 40.0)], "piece"),
        Line("lna", "VDDA risers to the rail", vdda, "cuts", "via2", "VDDA",
             [(x - 1.0, 71.3, x + 1.0, 75.7) for x in (-47.0, 47.0)], "each"),
        Line("lna", "VDDA rail", vdda, "width", "m2", "VDDA", [(0.0, 71.0, 0.0, 75.8)], "each"),
        Line("lna", "M1 source strips", sink, "width", "m1", "VSS", [(-24.2, 0.85, 24.2, 0.85)], "sum"),
        Line("lna", "M1 source strips", sink, "cuts", "mcon", "VSS", [NMOS_BOX], "sum"),
        Line("lna", "M1 source strips to pads", sink, "cuts", "via1", "VSS", [NMOS_BOX], "sum"),
        Line("lna", "M1 source pads to track", sink, "cuts", "via2", "VSS", [NMOS_BOX], "sum"),
        Line("lna", "NMOS source track to the VSS risers", sink, "width", "m3", "VSS",
             [(x, -1.0, x, 1.0) for x in (-30.0, 30.0)], "each"),
    ] + output_side("p") + output_side("n") + [
        Line("lna", "bottom VSS track", switches, "width", "m2", "VSS",
             [(x, Y_W - 2.7, x, Y_W - 0.5) for x in (-20.0, 20.0)], "each"),
        Line("lna", "bottom VSS track to the risers", switches, "cuts", "via2", "VSS",
             [(x - 1.0, Y_W - 2.6, x + 1.0, Y_W - 0.6) for x in (-49.3, 49.3)], "each"),
        Line("lna", "VSS risers", vss, "width", "m3", "VSS", [(-50.5, -50.0, 50.5, -50.0)], "piece"),
        Line("lna", "VSS risers to the rail", vss, "cuts", "via2", "VSS",
             [(x - 1.0, 75.8, x + 1.0, 80.2) for x in (-49.3, 49.3)], "each"),
        Line("lna", "VSS rail", vss, "width", "m2", "VSS", [(0.0, 75.9, 0.0, 80.2)], "each"),
    ]
    return lines


def mixer_lines():
    lines = []
    for net, names, route, strap, landing in (("INP", ("mx1", "mx2"), None, None, -11.8),
                                              ("INN", ("mx3", "mx4"), None, None, 11.8)):
        s = -1 if net == "INP" else 1
        rows = current(f"{net}, one switch row of two", *names, factor=0.5)
        total = current(net, *names)
        lines += [
            Line("mixer", f"{net} strap to the row buses", rows, "cuts", "via2", net,
                 [(landing - 0.6, yc + 1.425 * -s - 0.4, landing + 0.6, yc + 1.425 * -s + 0.4) for yc in (2.8, -2.8)],
                 "each"),
            Line("mixer", f"{net} bus", rows, "width", "m2", net,
                 [(8.0 * s, yc - 1.425 * s - 0.45, 8.0 * s, yc - 1.425 * s + 0.45) for yc in (2.8, -2.8)], "each"),
            Line("mixer", f"{net} bus to the source stripes", total, "cuts", "via1", net, [(-5.0, -5.0, 5.0, 5.0)], "sum"),
            Line("mixer", f"{net} source stripes", total, "width", "m1", net,
                 [(-5.0, yc - 1.1 * s, 5.0, yc - 1.1 * s) for yc in (2.8, -2.8)], "sum"),
            Line("mixer", f"{net} source stripes", total, "cuts", "mcon", net, [(-5.0, -5.0, 5.0, 5.0)], "sum"),
        ]
    finger = current("one finger of the busiest switch, a sixth of the largest of M1 to M4", "mx1", "mx2", "mx3",
                     "mx4", factor=1 / 6, largest=True)
    units = [((slot - 2.5) * 1.6 - 0.79, yc - 2.2, (slot - 2.5) * 1.6 + 0.79, yc + 2.2)
             for slot in range(6) for yc in (2.8, -2.8)]
    for net, load, s in (("IFP_I", "rx1", -1), ("IFN_I", "rx2", 1)):
        row = current(f"R{1 if s < 0 else 2}, one switch row of two", load, factor=0.5)
        whole = current(f"R{1 if s < 0 else 2}", load)
        bus = 0.475 * -s
        lines += [
            Line("mixer", f"{net} drain stripes, one", finger, "width", "m1", net,
                 [(-5.0, yc + bus + 0.45 * -s, 5.0, yc + bus + 0.45 * -s) for yc in (2.8, -2.8)], "piece"),
            Line("mixer", f"{net} drain stripe, one", finger, "cuts", "mcon", net, units, "each"),
            Line("mixer", f"{net} drain stripe to bus, one", finger, "cuts", "via1", net, units, "each"),
            Line("mixer", f"{net} bus", row, "width", "m2", net,
                 [(8.5 * s, yc + bus - 0.45, 8.5 * s, yc + bus + 0.45) for yc in (2.8, -2.8)], "each"),
            Line("mixer", f"{net} bus to strap", row, "cuts", "via2", net,
                 [(10.0 * s - 0.6, yc + bus - 0.4, 10.0 * s + 0.6, yc + bus + 0.4) for yc in (2.8, -2.8)], "each"),
            Line("mixer", f"{net} strap", whole, "width", "m3", net, [(11.0 * s, 0.0, 9.0 * s, 0.0)], "each"),
            Line("mixer", f"{net} route to the load", whole, "width", "m3", net, [(15.0 * s, 7.5, 15.0 * s, 10.3)], "each"),
            Line("mixer", f"{net} route to the load foot", whole, "cuts", "via2", net,
                 [(5.1 * s, 8.0, 1.1 * s, 9.8)], "each"),
            Line("mixer", f"{net} load foot", whole, "cuts", "via1", net, [(5.1 * s, 8.0, 1.1 * s, 9.8)], "each"),
            Line("mixer", f"R{1 if s < 0 else 2} lower head", whole, "cuts", "mcon", net, [(6.0 * s, 7.7, 0.2 * s, 10.1)],
                 "each"),
            Line("mixer", f"R{1 if s < 0 else 2} upper head", whole, "cuts", "mcon", "VDDA", [(6.0 * s, 17.1, 0.2 * s, 19.5)],
                 "each"),
        ]
    lines.append(Line("mixer", "VDDA bar to the pin", current("R1 and R2", "rx1", "rx2"), "width", "m1", "VDDA",
                      [(0.0, 16.9, 0.0, 19.7)], "each"))
    return lines


def evaluate(lines, currents, limits, layouts):
    """Return one row a line: (line, mA, measured, how, limit, ratio)."""
    rows = []
    for line in lines:
        value = branch_current(line.current, currents)
        measured, how = measure(layouts[line.cell], line)
        rows.append((line, value, measured, how, limits[line.layer], ratio(value, measured, limits[line.layer])))
    return rows


def check_sums(currents):
    """Refuse currents whose LNA VSS and VDDA plus output currents disagree, a sign of a wrong probe."""
    for state in ("a", "b"):
        vss = sum(currents[f"{name}_{state}"] for name in LNA_VSS)
        fed = sum(currents[f"{name}_{state}"] for name in (*LNA_VDDA, "m5p", "m5n"))
        if abs(vss - fed) > 0.01 * vss:
            raise DensityError(f"state {state}: the LNA's VSS currents add up to {vss * 1e3:.3f} mA but its VDDA and "
                               f"output currents to {fed * 1e3:.3f} mA")


def conductor(line):
    kind = "cuts" if line.kind == "cuts" else "width"
    way = {"sum": "all together", "each": "each alone", "piece": "each piece alone"}[line.mode]
    return f"{line.layer} {kind}, {way}"


def write_report(rows, command, commit):
    worst = max(rows, key=lambda row: row[5])
    lines = [
        "Current density",
        "===============",
        "",
        f"Generated by ``tools/current_density.py`` (``make density``) at commit {commit}. Do not edit by hand.",
        "",
        "Every DC branch of the drawn LNA and mixer is held to the DC current densities of the kit's technology "
        "LEF (``sky130_fd_sc_hd__nom.tlef``, given at 90 C), which the generator reads from the kit. The currents "
        f"come from an operating point of the whole converter at {CORNER} (ff, 1.98 V, 85 C, low R and C) in the "
        "high-linearity setting, which gives the output pair its largest current. It runs through signoff's "
        "header and cells on the schematics, because the currents are read by device name, with the mixer's "
        "switches parked in state A and then in state B. Each branch takes the larger current of the two states, "
        "so every switch is seen carrying its whole side.",
        "",
        f"The operating point ran as ``{' '.join(command)}``. The widths and cut counts are measured in "
        "``build/layout/lna.gds`` and ``build/layout/mixer.gds`` on the branch's own net, which is traced from a "
        f"point on it or from its port label. The worst ratio is {worst[5]:.2f} ({worst[0].cell}, "
        f"{worst[0].branch}, {worst[0].layer}).",
        "",
        "A conductor read all together is a cut set that the whole current crosses, such as all the drain strips "
        "of one device, whose identical strips share the current. One read each alone, or each piece alone, "
        "must carry the whole current by itself, so the least of the lines, boxes or pieces is given. A current "
        "marked as one island or one row of two is half of a device's current, which two identical halves share. "
        "The LEF gives no DC density for local interconnect or its contacts, so they are not listed.",
        "",
    ]
    for cell, title in (("lna", "LNA"), ("mixer", "Mixer")):
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - branch", "     - current", "     - current (mA)", "     - conductor", "     - measured",
                  "     - limit", "     - ratio"]
        for line, value, measured, how, limit, share in (row for row in rows if row[0].cell == cell):
            unit = "cuts" if line.kind == "cuts" else "um"
            per = "mA a cut" if line.kind == "cuts" else "mA/um"
            shown = f"{measured:.0f} {unit}" if line.kind == "cuts" else f"{measured:.2f} {unit}"
            lines += [f"   * - {line.branch}", f"     - {line.current.text}", f"     - {value:.3f}",
                      f"     - {conductor(line)}", f"     - {shown} ({how})", f"     - {limit:g} {per}",
                      f"     - {share:.2f}"]
        lines.append("")
    with open(os.path.join(ROOT, REPORT), "w") as handle:
        handle.write("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="tools/current_density.py", description="Current density of the drawn blocks.")
    parser.add_argument("--currents", help="read the currents from this operating-point log instead of a new run")
    options = parser.parse_args(arguments)
    began = time.time()
    try:
        limits = read_limits(TECH_LEF)
        print(f"density: limits from {TECH_LEF}", flush=True)
        if options.currents:
            log, command = options.currents, ["(given log)", options.currents]
        else:
            log, command = run_operating_point()
        names = [f"{name}_{state}" for name in (*DEVICES, *RESISTORS) for state in ("a", "b")]
        currents = read_currents(log, names)
        check_sums(currents)
        print(f"density: currents from {os.path.relpath(log, ROOT)}", flush=True)
        layouts = {}
        for cell, path in GDS.items():
            print(f"density: tracing the nets of {path}", flush=True)
            layouts[cell] = Nets(os.path.join(ROOT, path))
        rows = evaluate(lna_lines() + mixer_lines(), currents, limits, layouts)
    except DensityError as error:
        print(f"error: density: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    write_report(rows, command, commit)
    over = [row for row in rows if row[5] > 1]
    worst = max(rows, key=lambda row: row[5])
    print(f"density: {len(rows)} lines, worst ratio {worst[5]:.2f} ({worst[0].cell}, {worst[0].branch}, "
          f"{worst[0].layer}); wrote {REPORT} in {time.time() - began:.0f} s", flush=True)
    for line, value, measured, _, limit, share in over:
        print(f"error: density: {line.cell}: {line.branch} on {line.layer}: {value:.3f} mA is {share:.2f} of its limit",
              file=sys.stderr)
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
