* Stand-in of the bias cell for the bench tests: ideal sources at the SKY130 operating point at tt, and pb at its value once VDD is up, so the reference starts
.subckt bias vbn vcp vcmc pb vcm vdd vss
Bpb pb vss V = v(vdd) > 1.5 ? v(vdd) - 1.1357 : v(vdd)*(1 - 1.1357/1.5)
Vbn vbn vss 0.7116
Vcp vcp vss 0.56
Vcmc vcmc vss 0.749
.ends
