module corbit_ctrl(pd, trim, ten, tck, tdi, code, sel_vref, sel_vbe);
  input pd;
  input [3:0] trim;
  sky130_fd_sc_hd__buf_2 _0_ (
    .A(pd)
    .X(code[0])
  );
endmodule
