[converter
bits = 16
