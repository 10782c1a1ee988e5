# Start point, not a search result. The pairs were widened from a first trial of
# 2.0 x 0.30 um inputs, whose offset sigma at tt_27 was 10.7 mV over 20 seeds.
[sense_latch]
sa_in_w = 6.00
sa_in_l = 0.40
sa_tail_w = 2.00
sa_tail_l = 0.13
sa_n_w = 1.50
sa_n_l = 0.30
sa_p_w = 1.50
sa_p_l = 0.30
sa_rst_w = 0.30
sa_rst_l = 0.13
sr_n_w = 0.30
sr_p_w = 0.30
sr_l = 0.13
