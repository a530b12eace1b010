* Stand-in of the bias cell for the bench tests: ideal sources at the SKY130 operating point at tt, and pb at VDD once the transient runs, so the reference stays off
.subckt bias vbn vcp vcmc pb vcm vdd vss
Bpb pb vss V = time > 0 ? v(vdd) : v(vdd) - 1.1357
Vbn vbn vss 0.7116
Vcp vcp vss 0.56
Vcmc vcmc vss 0.749
.ends
