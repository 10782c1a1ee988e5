# Start point for the first layout, not the sizing study's choice between the two schemes.
[sleep_header]
hdr_w = 2.00
hdr_l = 0.13
hdr_fingers = 16
clamp = true
clamp_w = 1.00
clamp_l = 0.13
