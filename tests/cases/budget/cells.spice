.subckt first vdd vss inp out
XMa out inp vss vss sg13_hv_nmos w=10u l=4u ng=1
XMb out inp vdd vdd sg13_hv_pmos w=40u l=2u ng=4
.ends
.subckt second vdd vss inp out
XMa out inp vss vss sg13_hv_nmos w=2u l=40u ng=1
XMc out inp vss vss sg13_hv_nmos w=2u ng=1
.ends
