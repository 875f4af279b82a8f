# Rows for the datasheet tables test: one of each kind
kind = "models"
kit  = "sky130"

[[spec]]
name   = "zout_2mhz"
figure = "ac.zout_2mhz_ohm"
max    = 5
unit   = "ohm"
at     = {vout = [0.5, 1.2]}
about  = "|Zout| at 2 MHz"

[[spec]]
name   = "psrr_1mhz"
figure = "ac.psrr_1mhz_db"
min    = 26
unit   = "dB"
at     = {vout = [0.5, 1.2]}

[[spec]]
name      = "offset"
figure    = "offset.max_abs_mv"
max       = 8
unit      = "mV"
samples   = 30
statistic = "3sigma"

[[spec]]
name    = "ipd"
figure  = "ipd.ipd_ua"
max     = 1
unit    = "uA"
corners = ["ff_hot"]

[[spec]]
name    = "model_agreement"
figure  = "model.loadstep_error_pct"
max     = 15
unit    = "%"
corners = ["tt"]
