module baulo_seq(clk, en, q);
  input clk;
  wire clk;
  input en;
  wire en;
  output q;
  wire q;
  wire [1:0] count;
  wire _003_;
  sky130_fd_sc_hd__dfrtp_1 _010_ (
    .CLK(clk),
    .D(_003_),
    .Q(count[1]),
    .RESET_B(en)
  );
  sky130_fd_sc_hd__dfrtp_1 _011_ (
    .CLK(clk),
    .D(count[1]),
    .Q(q),
    .RESET_B(en)
  );
  sky130_fd_sc_hd__inv_1 _012_ (
    .A(count[1]),
    .Y(_003_)
  );
endmodule
