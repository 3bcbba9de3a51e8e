// Routed test block: a chain of odds_delay_1 slices between an input buffer and a flip-flop, with end taps.
module odds_block (clk, rst_n, din, dout);
  input clk;
  input rst_n;
  input din;
  output dout;

  wire line_0, line_1, line_2, line_3, line_4;

  sg13g2_buf_1 input_buffer (.A(din), .X(line_0));

  odds_delay_1 delay_0 (.A(line_0), .Y(line_1));
  odds_delay_1 delay_1 (.A(line_1), .Y(line_2));
  odds_delay_1 delay_2 (.A(line_2), .Y(line_3));
  odds_delay_1 delay_3 (.A(line_3), .Y(line_4));

  sg13g2_dfrbp_1 sample (.CLK(clk), .RESET_B(rst_n), .D(line_4), .Q(dout), .Q_N());

  odds_endtap endtap_0 ();
  odds_endtap endtap_1 ();
endmodule
