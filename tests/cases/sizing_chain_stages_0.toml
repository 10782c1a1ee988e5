[sae_chain]
stages = 0
