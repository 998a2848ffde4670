* Estimated wire loads

* Each load here lies outside the drawn cells, so it stays when a block's extraction is simulated.
* Remove an instance only when the route it stands for is drawn and extracted.

.subckt pin_loads VSS INP INN
* pad, ESD and route to the LNA cell
cinp INP VSS 100f
cinn INN VSS 100f
.ends

.subckt core_route VSS OUTP OUTN
* lna to switch sources, between the two cells
coutp OUTP VSS 20f
coutn OUTN VSS 20f
.ends

.subckt lnc_wires VSS LOP_G LON_G IFP_I IFN_I IFP IFN VBP VBN CMP
* LO buffer to the mixer cell
clop LOP_G VSS 30f
clon LON_G VSS 30f
* mixer cell to the followers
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
