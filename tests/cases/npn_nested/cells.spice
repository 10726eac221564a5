* Nested cells with renumbered and parallel npn13G2, as an extraction writes them
.subckt stage IN OUT VDD VSS
XQ1_0 OUT IN VSS VSS npn13G2 Nx = 7
XQ1_1 OUT IN VSS VSS
+ npn13G2 Nx=7
XR7 VDD OUT VSS rppd w=0.5u l=4u
.ends stage

.subckt pair INP INN OUTP OUTN VDD VSS
Xstage_0 INP OUTP VDD VSS stage
Xstage_1 INN OUTN VDD VSS stage
XQ12 VDD VDD OUTP VSS npn13G2 Nx=2 ; follower
.ends pair
