[ota]
vcmi = 0.3
