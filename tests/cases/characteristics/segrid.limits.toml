[[spec]]
name   = "gain_error_x16"
figure = "gain.err_x16_pct"
min    = -1
max    = 1
unit   = "%"

[[spec]]
name   = "noise_x16"
figure = "noise.vn_x16_uv"
max    = 150
unit   = "uV"

[[spec]]
name   = "model_gain_x16"
figure = "model.gain_match_x16_pct"
min    = -0.2
max    = 0.2
unit   = "%"
