[phase_margin_mc]
sigma_deg = 0.5
[schematic.ss_hot
"loop.dc_gain_db" = 80.0
