* corbit_buffer: unity-gain buffer from VREF to VREFBUF (placeholder for the first commit: a resistor to VSS, no amplifier yet)

.subckt corbit_buffer VDD VSS PD BUFEN vbn vin fb vout
rplaceholder vout VSS 1meg
.ends corbit_buffer
