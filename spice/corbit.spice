* corbit: the whole IP, logic and analog

.include corbit_analog.spice
.include ../build/corbit_ctrl.spice

.subckt corbit VDD VSS PD BUFEN TRIM3 TRIM2 TRIM1 TRIM0 TEN TCK TDI VREF VREFBUF TEST

xctrl VDD VSS PD TRIM3 TRIM2 TRIM1 TRIM0 TEN TCK TDI code3 code2 code1 code0 sel_vref sel_vbe sel_buf
+ corbit_ctrl
xanalog VDD VSS PD BUFEN code3 code2 code1 code0 sel_vref sel_vbe sel_buf VREF VREFBUF TEST
+ corbit_analog

* wire loads between the logic and the analog part, 0.1 fF/um
cw_code3 code3 VSS 10f
cw_code2 code2 VSS 10f
cw_code1 code1 VSS 10f
cw_code0 code0 VSS 10f
cw_sel_vref sel_vref VSS 10f
cw_sel_vbe sel_vbe VSS 10f
cw_sel_buf sel_buf VSS 10f

.ends corbit
