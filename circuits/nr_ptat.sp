* nr_ptat: PTAT bias-current output (placeholder until the block is designed: the pin's only path)
.subckt nr_ptat VQ VSSA PG PC EN_HV ENB_HV IPTAT
rstub IPTAT VSSA 1e9
.ends nr_ptat
