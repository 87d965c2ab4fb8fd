[ota]
vcmi = 0.3
ibias_ua = 10.0

[ota.tail
kind = "pmos"
