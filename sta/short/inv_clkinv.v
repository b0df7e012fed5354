/* inv_1 into lpflow_clkinvkapwr_2, the output port loaded by set_load */
module inv_clkinv(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire n;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(a),
    .Y(n)
  );
  sky130_fd_sc_hd__lpflow_clkinvkapwr_2 u2 (
    .A(n),
    .Y(y)
  );
endmodule
