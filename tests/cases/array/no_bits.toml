[array]
words = 4
