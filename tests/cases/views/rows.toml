# ------------------------------------------------------------------------------
# rows.toml : specification rows for the datasheet table cases
# ------------------------------------------------------------------------------
[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 45
unit   = "dB"
about  = "gain"

[[spec]]
name    = "noise"
figure  = "noise.total_uv"
max     = 25
unit    = "uV"
stretch = true

[[spec]]
name    = "gain_mismatch"
figure  = "ac.gain_db"
min     = 45
unit    = "dB"
samples = 3

[[spec]]
name   = "sndr"
figure = "modulator.sndr_db"
min    = 76
