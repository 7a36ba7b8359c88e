* cells of the SOA list case
.subckt stub vdd vss vout gate en bias
xmp vout gate vdd vdd sg13_hv_pmos w=1u l=0.4u
xinner gate en vss inner
xmj bias bias bias vss sg13_hv_nmos w=1u l=0.45u
xres vout vss rppd w=1u l=10u
.ends stub

.subckt inner top en vss
xmn top en mid vss sg13_hv_nmos w=1u l=0.45u
xmc
+ mid en vss vss sg13_lv_nmos w=1u l=0.13u
.ends inner
