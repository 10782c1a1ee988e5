# Second sizing for the generator tests.
[write_driver]
wd_w = 0.75
wd_l = 0.15
wd_fingers = 1
wpu_w = 0.20
wpu_l = 0.14
pre_w = 1.40
pre_l = 0.13
inv_n_w = 0.45
inv_p_w = 0.90
inv_l = 0.15
