"""The drawn switch as a PNG: build/gds/beryl_sw.gds to doc/beryl_sw.png (or the path given, at the
scale given in pixels per um).

Run with a Python that has the klayout module, after `make layout`.
"""
import sys

from plot_core import SHOWN, plot

# Metal4 left out: in the switch it is only the middle of two Metal3 to Metal5 stacks
plot(["beryl_sw"], sys.argv[1] if len(sys.argv) > 1 else "doc/beryl_sw.png",
     float(sys.argv[2]) if len(sys.argv) > 2 else 10.0, [s for s in SHOWN if s[0] != (50, 0)])
