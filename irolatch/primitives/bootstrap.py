"""Bootstrap cell."""

# Placeholder until the generator lands; it contributes no library cells yet.


def library_cells():
    """Library cells of this primitive, by name."""
    return {}
