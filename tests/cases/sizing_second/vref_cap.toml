# Second sizing for the generator tests.
[vref_cap]
cap_w = 3.00
cap_l = 1.00
cap_fingers = 3
