# Three pull-down fingers do not divide 1.00 um on the grid.
[write_driver]
wd_w = 1.00
wd_l = 0.13
wd_fingers = 3
wpu_w = 0.50
wpu_l = 0.13
pre_w = 1.00
pre_l = 0.13
inv_n_w = 0.30
inv_p_w = 0.60
inv_l = 0.13
