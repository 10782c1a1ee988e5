# Second sizing for the generator tests.
[sae_driver]
in_n_w = 1.00
in_n_fingers = 2
in_p_w = 2.00
in_p_fingers = 2
out_n_w = 4.20
out_n_fingers = 6
out_p_w = 8.40
out_p_fingers = 6
n_l = 0.15
p_l = 0.13
