# Start point for the first layout; the chain length is set with the read bench.
[sae_delay]
n_w = 0.30
n_l = 0.50
p_w = 0.30
p_l = 0.50
