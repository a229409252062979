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

# Stacked inverter of the ring, after the plan's probe ring
RING_NMOS_W = 0.3      # each of the two series NMOS, um
RING_PMOS_W = 0.6      # each of the two series PMOS, um
RING_LENGTH = 0.13     # channel length, um
RING_BODY = "dynamic"  # body option of the ring: "tied", "dynamic" or "static"

# Bootstrap cell, capacitors after Section 3 of the reference paper (103 fF)
BOOT_CAP_W = 8.3       # CB1 and CB2, cap_cmim width, um
BOOT_CAP_L = 8.3       # CB1 and CB2, cap_cmim length, um
BOOT_NMOS_W = 1.0      # NB1 to NB3, um
BOOT_PMOS_W = 1.0      # PB1 to PB3, um
BOOT_LENGTH = 0.13     # channel length, um

# Pumping capacitors, six of about 1.5 pF in a common-centroid array
PUMP_CAP_UNIT_W = 15.8     # one cap_cmim unit, width, um
PUMP_CAP_UNIT_L = 15.8     # one cap_cmim unit, length, um
PUMP_CAP_UNITS = 4         # units of each capacitor
