[array]
words = 6
bits = 4
