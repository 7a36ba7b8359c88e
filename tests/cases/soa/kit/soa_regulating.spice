SOA list case: one hv nmos with 3.5 V from drain to source, below a subcircuit

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param level=1.2

.subckt stress d g s
xm d g mid s sg13_hv_nmos w=1u l=0.45u
rs mid s 1
.ends

vdrain drain 0 3.5
vgate gate 0 1.0
vlevel vout 0 {level}
xdut drain gate 0 stress

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
op
wrdata soa_regulating.txt all
alterparam level=0
reset
op
wrdata soa_disabled.txt all
.endc
.end
