* LNA and mixer core

.include wires.spice

.subckt core VDDA VSS INP INN LOP_G LON_G IFP_I IFN_I VBN SEL_B SEL_C
xlna VDDA VSS INP INN OUTP OUTN VBN SEL_B SEL_C lna
xmixer VDDA VSS OUTP OUTN LOP_G LON_G IFP_I IFN_I mixer
xpins VSS INP INN pin_loads
xroute VSS OUTP OUTN core_route
.ends
