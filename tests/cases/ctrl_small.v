// ctrl_small.v   the same netlist as Yosys writes it

module small(CLK, PD, DIN, DOUT);
  input CLK;
  wire CLK;
  input PD;
  wire PD;
  input DIN;
  wire DIN;
  output DOUT;
  wire DOUT;
  wire [1:0] _0_;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(_0_[1]),
    .Y(DOUT)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(CLK),
    .D(DIN),
    .Q(_0_[1]),
    .RESET_B(_0_[0])
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(PD),
    .Y(_0_[0])
  );
endmodule
