"""Layout primitives of the pump, each with its netlist writer."""
