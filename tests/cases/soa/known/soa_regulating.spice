SOA list case: four devices in two levels of subcircuits, two states

.include cells.spice

vsupply vdd 0 3.5
xdut vdd 0 vout gate en bias stub
rload vout 0 24

.control
tran 1n 2n
wrdata soa_regulating.txt all
.endc
.end
