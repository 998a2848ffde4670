* comparator cell
.subckt comparator VDDA VSS IFP IFN CMP EN VBP VBN
R1 IFP IFN 1k
.ends
