# Xschem start-up file of the views

# Find symbols in this folder and in xschem's devices
# The path comes from this file's own place, since irolatch.views passes it
# with --rcfile and runs xschem with an empty HOME.
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
