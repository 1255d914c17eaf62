# Target table that is not valid TOML
name = "bpamp

[bands
f_bp1_hz = 125e6
