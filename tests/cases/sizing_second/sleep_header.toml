# Second sizing for the generator tests: no clamp, fewer and wider fingers.
[sleep_header]
hdr_w = 3.10
hdr_l = 0.15
hdr_fingers = 5
clamp = false
clamp_w = 0.50
clamp_l = 0.20
