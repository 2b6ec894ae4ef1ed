[array]
words = 4
bits = 4
ports = 2
