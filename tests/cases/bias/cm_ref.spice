* Stand-in of the common-mode reference for the bench tests: ideal sources at the SKY130 operating point at tt
.subckt cm_ref vcm vcn pb vdd vss
Vcm vcm vss 1.0482
Vcn vcn vss 1.5439
.ends
