include = "limits.toml"

[[spec]]
name = "vok_error"
about = "Output error when vok rises"
figure = "wake.vok_err_mv"
max = 1.2
unit = "mV"
