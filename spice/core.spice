* LNA and mixer core

.include wires.spice

.subckt core VDDA VSS INP INN LOP_G LON_G IFP_I IFN_I VBP
xlna VDDA VSS INP INN OUTP OUTN VBP lna
xmixer VDDA VSS OUTP OUTN LOP_G LON_G IFP_I IFN_I mixer
xwires VSS INP INN OUTP OUTN core_wires
.ends
