/* inv_1 into inv_1, whose output drives four inv_1 and the port */
module inv_inv_fanout(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire n;
  wire z0;
  wire z1;
  wire z2;
  wire z3;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(a),
    .Y(n)
  );
  sky130_fd_sc_hd__inv_1 u2 (
    .A(n),
    .Y(y)
  );
  sky130_fd_sc_hd__inv_1 l0 (
    .A(y),
    .Y(z0)
  );
  sky130_fd_sc_hd__inv_1 l1 (
    .A(y),
    .Y(z1)
  );
  sky130_fd_sc_hd__inv_1 l2 (
    .A(y),
    .Y(z2)
  );
  sky130_fd_sc_hd__inv_1 l3 (
    .A(y),
    .Y(z3)
  );
endmodule
