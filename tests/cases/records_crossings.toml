# ------------------------------------------------------------------------------
# records_crossings.toml
# Stand-in crossings for the crossing table tests
# ------------------------------------------------------------------------------
include = "tests/cases/records_limits.toml"

[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"

[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.62
temp    = 105
