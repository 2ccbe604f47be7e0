* Linear capacitor of 0.5 fF in place of an input pin, with an ideal inverting output
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
C1 A VSS 0.5f
E1 Y VSS VDD A 1
.ends
