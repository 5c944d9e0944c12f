# A ground limits file that has lost its deviation row; written for tests/test_ground.py

[[spec]]
name   = "ground_spread"
figure = "spread_mv"
max    = 0.15
unit   = "mV"
