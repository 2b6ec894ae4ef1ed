[array]
words = 8
bits = 8
