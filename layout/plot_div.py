"""The drawn divider as a PNG: build/gds/beryl_div.gds to doc/beryl_div.png (or the path given, at
the scale given in pixels per um).

Run with a Python that has the klayout module, after `klayout -zz -r layout/beryl_div.py`.
"""
import sys

from plot_core import SHOWN, plot

# the divider draws Activ, poly and its resistor marker, Metal1 and Metal2 only
DRAWN = [(1, 0), (5, 0), (128, 0), (8, 0), (10, 0)]
plot(["beryl_div"], sys.argv[1] if len(sys.argv) > 1 else "doc/beryl_div.png",
     float(sys.argv[2]) if len(sys.argv) > 2 else 4.0, [s for s in SHOWN if s[0] in DRAWN])
