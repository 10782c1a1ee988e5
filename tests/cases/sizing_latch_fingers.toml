# sa_in_fingers does not divide sa_in_w into fingers on the grid.
[sense_latch]
sa_in_w = 6.00
sa_in_l = 0.40
sa_in_fingers = 7
sa_tail_w = 2.00
sa_tail_l = 0.13
sa_tail_fingers = 2
sa_n_w = 1.50
sa_n_l = 0.30
sa_n_fingers = 2
sa_p_w = 1.50
sa_p_l = 0.30
sa_p_fingers = 2
sa_rst_w = 0.30
sa_rst_l = 0.13
sr_n_w = 0.30
sr_p_w = 0.30
sr_l = 0.13
