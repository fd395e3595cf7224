* A two-input NAND of one-fin devices, bare, for the junction rule's region kinds.
.subckt nand2 vdd vss a b y
Np1 y a vdd vdd pmos_lvt nfin=1 l=21n
Np2 y b vdd vdd pmos_lvt nfin=1 l=21n
Nn1 y a mid vss nmos_lvt nfin=1 l=21n
Nn2 mid b vss vss nmos_lvt nfin=1 l=21n
.ends
