# Target table without its nominal section
name = "bpamp"

[bands]
f_bp1_hz = 125e6
count = 7

[limits]
fbp_error_pct = 5.0
gain_min_db = 12.0
bandwidth_max_hz = 160e6
input_resistance_min_ohm = 60.0
input_resistance_max_ohm = 110.0
compression_min_mv = 50.0
supply_current_max_ma = 25.0

