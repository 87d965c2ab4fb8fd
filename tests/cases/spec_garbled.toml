kit = "ihp-sg13g2"

[converter
resolution = 10
