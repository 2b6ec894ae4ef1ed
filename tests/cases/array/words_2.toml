[array]
words = 2
bits = 4
