* Low-noise converter

.include core.spice

.subckt lnc VDDA VSS RFP RFN LOP LON EN PARK PARK_STATE IFP IFN CMP ISET1 ISET0
xbias VDDA VSS EN ISET1 ISET0 VBP VBN SEL_B SEL_C bias
xlo VDDA VSS LOP LON EN PARK PARK_STATE LOP_G LON_G lo_buffer
xcore VDDA VSS RFP RFN LOP_G LON_G IFP_I IFN_I VBN SEL_B SEL_C core
xif VDDA VSS IFP_I IFN_I IFP IFN VBN if_buffer
xcmp VDDA VSS IFP IFN CMP EN VBP VBN comparator
xwires VSS LOP_G LON_G IFP_I IFN_I IFP IFN VBP VBN CMP lnc_wires
.ends
