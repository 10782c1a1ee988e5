# Second sizing for the generator tests.
[sae_chain]
stages = 3
