* Estimated wire loads

* The lna and mixer extractions hold every route inside those cells up to their pins, and no
* layout exists above them. Each load here stands only for a pad and its ESD or for a route
* between cells, so it stays in every bench, extracted or schematic.
* Remove an instance only when the route it stands for is drawn and extracted.

.subckt pin_loads VSS INP INN
* RF pad and ESD, and the route from the pad to the LNA's input pin
cinp INP VSS 100f
cinn INN VSS 100f
.ends

.subckt core_route VSS OUTP OUTN
* route from the LNA's output pins to the mixer's input pins
coutp OUTP VSS 20f
coutn OUTN VSS 20f
.ends

.subckt lnc_wires VSS LOP_G LON_G IFP_I IFN_I IFP IFN VBP VBN CMP
* route from the LO buffer to the mixer's LO pins
clop LOP_G VSS 30f
clon LON_G VSS 30f
* route from the mixer's IF pins to the follower gates
cifpi IFP_I VSS 20f
cifni IFN_I VSS 20f
* route from the follower outputs to the IF pins and the comparator
cifp IFP VSS 50f
cifn IFN VSS 50f
* bias lines from the bias block to the comparator, and to the LNA's VBN pin and the followers
cvbp VBP VSS 100f
cvbn VBN VSS 100f
* route from the comparator to the sequencer
ccmp CMP VSS 10f
.ends
