* a capacitor whose value is not a number
.subckt small A VSS
C0 A VSS onef
.ends small
