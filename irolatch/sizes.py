"""Pump sizes."""

# These are the first sizes of the plan. The sizing code (listed as
# unbuilt:sizing:dickson and unbuilt:sizing:alpha in signoff/pending) will
# generate this file. Every layout generator and netlist writer reads it.

LENGTH = 0.13          # channel length of every switch, um

CTS_NMOS_W = 10.0      # NMOS charge-transfer switch, total width, um
CTS_NMOS_NG = 2        # its fingers
CTS_PMOS_W = 10.0      # PMOS charge-transfer switch, total width, um
CTS_PMOS_NG = 2

AUX_NMOS_W = 1.0       # auxiliary bulk-tie NMOS, um
AUX_PMOS_W = 1.0       # auxiliary well-tie PMOS, um
