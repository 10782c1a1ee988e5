# Second sizing for the generator tests: unequal widths and lengths in every group.
[sense_latch]
sa_in_w = 1.50
sa_in_l = 0.40
sa_in_fingers = 4
sa_tail_w = 0.80
sa_tail_l = 0.15
sa_tail_fingers = 2
sa_n_w = 0.45
sa_n_l = 0.14
sa_n_fingers = 2
sa_p_w = 0.35
sa_p_l = 0.15
sa_p_fingers = 2
sa_rst_w = 0.20
sa_rst_l = 0.13
sr_n_w = 0.40
sr_p_w = 0.50
sr_l = 0.15
