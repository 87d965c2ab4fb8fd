# 10-BIT TARGET
# settling_error, noise and gain_sigma are the locked rows settling, noise and gain_sigma.
kit = "ihp-sg13g2"

[converter]
resolution = 10
full_scale = "1.0 V"
clock = "12 MHz"
phase = "40 ns"
supply = ["1.08 V", "1.32 V"]
temperature = ["0 degC", "85 degC"]

# The input pair's capacitance takes the ideal 0.5 down to 0.41 (Bakgain architecture, Budgets).
feedback_factor = 0.41

[budget]
settling_error = "0.5 mV"
noise = "0.4 mV"
gain_sigma = 0.0005
samples = 40
confidence = 0.95
supply_current = "30 uA"

# The first cut's input pair, until the gm/ID tables give it at each corner.
[opamp]
input_gm_id = "17 /V"
