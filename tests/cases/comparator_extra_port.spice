* comparator cell with an extra port
.subckt comparator VDDA VSS IFP IFN CMP EN VBP VBN VREF
R1 IFP IFN 1k
.ends
