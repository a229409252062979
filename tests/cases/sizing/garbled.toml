# Specification cut off mid-table
[[spec]
name = "load_output"
