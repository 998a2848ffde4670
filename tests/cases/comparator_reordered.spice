* comparator cell, reordered
.subckt comparator IFP IFN CMP EN VBP VBN VDDA VSS
R1 IFP IFN 1k
.ends
