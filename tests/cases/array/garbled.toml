[array]
words = 4
bits = 
