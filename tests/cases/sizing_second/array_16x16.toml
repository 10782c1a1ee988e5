# Second sizing for the generator tests: the same array of the second cells.
[array_16x16]
words = 16
bits = 16
