"""The drawn mux as a PNG: build/gds/beryl_mux.gds to doc/beryl_mux.png (or the path given, at the
scale given in pixels per um).

Run with a Python that has the klayout module, after `make layout`.
"""
import sys

from plot_core import plot

# every layer, Metal4 too: it carries the command jogs, the vdda bridges and the tap bus jumper
plot(["beryl_mux"], sys.argv[1] if len(sys.argv) > 1 else "doc/beryl_mux.png",
     float(sys.argv[2]) if len(sys.argv) > 2 else 4.0)
