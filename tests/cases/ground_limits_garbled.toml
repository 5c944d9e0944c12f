# A ground limits file whose spread limit is not a number; written for tests/test_ground.py

[[spec]]
name   = "ground_spread"
figure = "spread_mv"
max    = "0.15 mV"
unit   = "mV"

[[spec]]
name   = "ground_unit_deviation"
figure = "deviation_pct"
max    = 0.1
unit   = "%"
