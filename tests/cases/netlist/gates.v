module restria_search(refclk, en, code, locked);
  input refclk;
  wire refclk;
  input en;
  wire en;
  output [1:0] code;
  wire [1:0] code;
  output locked;
  wire locked;
  wire _0_;
  wire [1:0] state;
  sky130_fd_sc_hd__and2_1 _1_ (
    .A(refclk),
    .B(en),
    .X(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(_0_),
    .D(state[0]),
    .Q(state[1]),
    .RESET_B(en)
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .LO(state[0])
  );
  assign code[1:0] = state[1:0];
  assign locked = state[1];
endmodule
