# Second sizing for the generator tests.
[sae_delay]
n_w = 0.50
n_l = 1.00
p_w = 0.20
p_l = 0.35
