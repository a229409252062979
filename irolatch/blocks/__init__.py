"""Blocks placed from the primitives."""
