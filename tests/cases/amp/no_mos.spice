* a netlist with the amplifier's subcircuit and no MOS device, written for the amplifier bench's tests
.subckt error_amp vdd vss inp inn out bias
R0 out vss 1k
.ends
