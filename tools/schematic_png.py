#!/usr/bin/env python3
"""Schematic picture of a leaf cell."""

# Run as: tools/schematic_png.py xschem/lna.sch doc/images/lna_schematic.png

import os
import shutil
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
XSCHEMRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "xschem", "xschemrc")
CANVAS = (3200, 2000)
WIDTH = 1600


def main():
    if len(sys.argv) != 3:
        print("usage: tools/schematic_png.py SCHEMATIC PNG", file=sys.stderr)
        return 2
    schematic, png = (os.path.abspath(path) for path in sys.argv[1:])
    if not os.path.isfile(schematic):
        print(f"error: no schematic {schematic}", file=sys.stderr)
        return 1

    # xschem draws PNG only on a display, so start a virtual one when there is none
    command = ["xschem", "-q", "--rcfile", XSCHEMRC]
    if not os.environ.get("DISPLAY"):
        command = ["xvfb-run", "-a"] + command
    for tool in (command[0], "magick"):
        if not shutil.which(tool):
            print(f"error: {tool} is not installed (Debian packages xvfb, xauth and imagemagick)", file=sys.stderr)
            return 1

    with tempfile.TemporaryDirectory() as folder:
        # draw the whole sheet in the light colours on a large canvas
        sheet = os.path.join(folder, "sheet.png")
        script = os.path.join(folder, "print.tcl")
        with open(script, "w") as handle:
            handle.write("set dark_colorscheme 0\nset change_lw 0\nxschem build_colors\nxschem line_width 2\n"
                         f"xschem zoom_full\nxschem print png {{{sheet}}} {CANVAS[0]} {CANVAS[1]}\nexit\n")
        environment = dict(os.environ, HOME=folder)
        result = subprocess.run(command + ["--script", script, schematic], capture_output=True, text=True,
                                env=environment, cwd=folder)
        if not os.path.isfile(sheet):
            print(f"error: xschem drew no picture of {schematic}\n{result.stdout}{result.stderr}", file=sys.stderr)
            return 1
        print(f"{schematic}: drawn on a {CANVAS[0]} x {CANVAS[1]} canvas")

        # crop to the drawing and scale it to the page width
        os.makedirs(os.path.dirname(png), exist_ok=True)
        note = f"Drawn by tools/schematic_png.py (make schematics) from {os.path.relpath(schematic)}"
        subprocess.run(["magick", sheet, "-trim", "-bordercolor", "white", "-border", "40", "-resize", f"{WIDTH}x",
                        "-define", "png:exclude-chunks=date,time", "-set", "comment", note, png], check=True)
    size = subprocess.run(["magick", "identify", "-format", "%w x %h", png], capture_output=True, text=True)
    print(f"{schematic}: wrote {png} ({size.stdout.strip()})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
