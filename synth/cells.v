// Yosys's NOT and OR gates onto the library's cells
module \$_NOT_ (input A, output Y);
  sky130_fd_sc_hd__inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_OR_ (input A, input B, output Y);
  sky130_fd_sc_hd__lpflow_inputiso1p_1 _TECHMAP_REPLACE_ (.A(A), .SLEEP(B), .X(Y));
endmodule
