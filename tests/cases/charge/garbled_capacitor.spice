* a capacitor value that is not a number
.subckt CAPS A Y VDD VSS
C1 Y VDD 1f
C2 A Y 0.5x
.ends CAPS
