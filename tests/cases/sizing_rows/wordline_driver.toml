# Start point for the first layout, not a search result.
[wordline_driver]
nand_n_w = 0.60
nand_p_w = 0.60
inv_n_w = 0.60
inv_p_w = 1.20
wl_l = 0.13
