# ------------------------------------------------------------------------------
# limits.toml : rows and goals of the crossing reader cases
# ------------------------------------------------------------------------------
kind = "analog"
kit  = "sky130"

[[spec]]
name   = "ota_gain"
figure = "ota_ac.gain_db"
min    = 45
unit   = "dB"
cell   = "ota"

[[spec]]
name   = "ota_gbw"
figure = "ota_ac.gbw_mhz"
min    = 4
unit   = "MHz"
cell   = "ota"

[[spec]]
name    = "ota_gbw_mismatch"
figure  = "ota_ac.gbw_mhz"
min     = 40
unit    = "MHz"
cell    = "ota"
samples = 10
corners = ["tt"]
reason  = "mismatch at the typical corner only"

[[spec]]
name   = "sndr"
figure = "modulator.sndr_db"
min    = 76
unit   = "dB"
cell   = "integrator"

[[spec]]
name    = "ota_fbb_p_high"
figure  = "ota_op.fbb_p_v"
max     = 0.35
unit    = "V"
cell    = "ota"
stretch = true

[[spec]]
name    = "psrr"
figure  = "integ.psrr_db"
unit    = "dB"
cell    = "integrator"
stretch = true

[[spec]]
name    = "integ_fu_low"
figure  = "integ.fu_khz"
min     = 150
unit    = "kHz"
cell    = "integrator"
stretch = true

[[spec]]
name    = "cmfb_damping"
figure  = "cm_loop.cmfb_damping"
min     = 0.5
cell    = "integrator"
stretch = true

[[spec]]
name    = "cm_vocm_high"
figure  = "cm_loop.vocm_error_mv"
max     = 20
unit    = "mV"
cell    = "integrator"
stretch = true

[[spec]]
name    = "startup_vocm_high"
figure  = "startup.vocm_error_mv"
max     = 20
unit    = "mV"
cell    = "integrator"
stretch = true

[[goal]]
figure = "spec.ota_fbb_p_high"
max    = 0.35

[[goal]]
figure = "spec.integ_fu_low"
min    = 150

[[goal]]
figure = "spec.cmfb_damping"
min    = 0.5

[[goal]]
figure = "spec.cm_vocm_high"
max    = 20

[[goal]]
figure = "spec.sndr"
min    = 76
