[array]
words = 4
bits = 3
