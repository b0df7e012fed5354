// Six data bits held at 1 through OR isolation while sleep is asserted, and the parity of the held bits
module iso_parity (
  input  wire       sleep,
  input  wire [5:0] data,
  output wire [5:0] held,
  output wire       parity
);

  assign held = data | {6{sleep}};
  assign parity = ^held;

endmodule
