module corbit_ctrl(input pd, input [3:0] trim, input ten, input tck, input tdi,
                   output [3:0] code, output sel_vref, output sel_vbe);
  assign code = trim;
  assign sel_vref = 1'b0;
  assign sel_vbe = 1'b0;
endmodule
