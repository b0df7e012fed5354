/* one inv_1 from input a to output y, in the form Yosys writes */

module one_inverter(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(a),
    .Y(y)
  );
endmodule
