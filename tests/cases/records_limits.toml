# ------------------------------------------------------------------------------
# records_limits.toml
# Stand-in limits for the crossing table tests
# ------------------------------------------------------------------------------
kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "input_resistance"
figure = "network.rin_kohm"
min    = 25
unit   = "kOhm"

[[spec]]
name   = "gain_error"
figure = "gain.gain_error_pct"
max    = 1.5
unit   = "%"

[[spec]]
name   = "psrr_1mhz"
figure = "psrr.psrr_1mhz_db"
min    = 30
unit   = "dB"
at     = { code = [0, 31] }

[[spec]]
name    = "psrr_1mhz_40db"
figure  = "psrr.psrr_1mhz_db"
min     = 40
stretch = true
unit    = "dB"

[[spec]]
name    = "headroom_budget"
figure  = "headroom.vds_margin_mv"
min     = 50
stretch = true
unit    = "mV"

[[spec]]
name    = "supply_current"
figure  = "network.idd_ua"
max     = 300
unit    = "uA"
corners = ["tt"]
reason  = "typical corner alone"

[[spec]]
name   = "bandwidth"
figure = "ac.bw_khz"
min    = 400
unit   = "kHz"

[[spec]]
name    = "overshoot"
figure  = "gain.overshoot_pct"
stretch = true
unit    = "%"
