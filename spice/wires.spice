* Estimated wire loads

* Remove an instance of these when the block it stands for is drawn and extracted.
.subckt core_wires VSS INP INN OUTP OUTN
* pad, ESD and route to the input devices
cinp INP VSS 100f
cinn INN VSS 100f
* lna to switch sources
coutp OUTP VSS 20f
coutn OUTN VSS 20f
.ends

.subckt lnc_wires VSS LOP_G LON_G IFP_I IFN_I IFP IFN VBP VBN CMP
* LO buffer to the switch gates
clop LOP_G VSS 30f
clon LON_G VSS 30f
* load nodes to the followers
cifpi IFP_I VSS 20f
cifni IFN_I VSS 20f
* follower outputs to the pins and the comparator
cifp IFP VSS 50f
cifn IFN VSS 50f
* bias lines across the die
cvbp VBP VSS 100f
cvbn VBN VSS 100f
ccmp CMP VSS 10f
.ends
