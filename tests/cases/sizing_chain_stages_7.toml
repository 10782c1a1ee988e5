[sae_chain]
stages = 7
