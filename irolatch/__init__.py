"""Irolatch, a library of SG13G2 layout primitives for a latched charge pump."""
