* study case: device counts of three subckts
.subckt two_lines A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2
.ends

.SUBCKT continued
+ A Y VDD VSS
xN1
+ Y A VSS VSS
+ sg13_lv_nmos
+ w='0.5u' l='0.13u' ng='1' m='1'
C1 Y VSS 1f
.ENDS

.subckt no_device A Y
R1 A Y 1k
.ends
