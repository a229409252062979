# Test configuration with no crossing of its own
include = "tests/cases/crossings/limits.toml"
