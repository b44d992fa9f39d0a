* front-end cells for the bench's netlist reader, two subcircuits only
.subckt la_stage inp inn outp outn ep en vbn vcc vss
XQ1 cn inp ep vss npn13G2 Nx=1
XQ15 vcc cp outp vss npn13G2
+ Nx=1
XQ17 outp vbn fp1 vss npn13G2 Nx=1
XM1 ep vbt vss vss sg13_lv_nmos w=80u l=2u ng=8 m=1
XM9 vbt vbt vss vss sg13_lv_nmos w=46u l=2u ng=4 m=1
XM7 pg pg vcc vcc sg13_lv_pmos w=40u l=1u ng=1 m=1
.ends
.subckt bias_gen vbn vbp vcc vss
XQ13 r vbn er vss npn13G2 Nx=1
XQ14 vcc r vbn vss npn13G2 Nx=1
XQ1 c1 a vss vss npn13G2 Nx=1
.ends
