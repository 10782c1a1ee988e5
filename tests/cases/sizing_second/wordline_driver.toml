# Second sizing for the generator tests.
[wordline_driver]
nand_n_w = 0.80
nand_p_w = 0.40
inv_n_w = 1.00
inv_p_w = 2.10
wl_l = 0.15
tiers = 2
