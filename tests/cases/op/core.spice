* Two-level core for the operating-point tests
.subckt ldo_ea vdd vss inp x
XMinp x inp vss vss sg13_hv_pmos w=40u l=2u ng=4
XMib inp inp vss vss sg13_hv_nmos w=2u l=4u ng=1
Rload x vdd 1meg
.ends
.subckt ldo_spike vdd vss spike_gate
XMtia spike_gate spike_gate vss vss sg13_hv_nmos w=12u l=1u ng=1
.ends
.subckt ldo_buf vdd x gate
XM1 gate x vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4
.ends
.subckt ldo_core vdd vss inp x
xea vdd vss inp x ldo_ea
xspike vdd vss x ldo_spike
xbuf vdd x gate ldo_buf
xcc vdd x cap_cmim w=10u l=10u
.ends
