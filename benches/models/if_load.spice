* IF load, 10 kohm in parallel with 2 pF

.subckt if_load IFP IFN
rload IFP IFN 10k
cload IFP IFN 2p
.ends if_load
