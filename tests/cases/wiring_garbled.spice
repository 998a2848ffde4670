* a capacitor whose value cannot be read
.subckt cell A B VSS
C0 A B one
.ends
