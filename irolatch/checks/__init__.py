"""Layout checks that read GDS files only."""
