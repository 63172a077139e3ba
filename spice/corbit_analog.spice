* corbit_analog: every analog block of Corbit, wired

.include corbit_core.spice
.include corbit_bias.spice
.include corbit_startup.spice
.include corbit_trim.spice
.include corbit_testmux.spice
.include corbit_buffer.spice

.subckt corbit_analog VDD VSS PD BUFEN code3 code2 code1 code0 sel_vref sel_vbe sel_buf VREF VREFBUF TEST

xbias VDD VSS PD kick vbn vbnc vbp vbpc bsense corbit_bias
xstartup VDD VSS PD isense bsense kick pgate corbit_startup

* amplifier output and mirror gates are one net here; the loop bench opens it
xcore VDD VSS PD vbn vbnc vbp vbpc pgate pgate VREF ladtop vbe isense corbit_core

xtrim VDD VSS ladtop vbe code3 code2 code1 code0 corbit_trim
xtestmux VDD VSS VREF vbe VREFBUF sel_vref sel_vbe sel_buf TEST corbit_testmux

* feedback taken at the pin; the buffer's loop bench opens it
xbuffer VDD VSS PD BUFEN vbn VREF VREFBUF VREFBUF corbit_buffer

.ends corbit_analog
