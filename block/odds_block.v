// Routed test block: a core-supply line of odds_delay_1 slices and a test-supply line of odds_tdelay_1 slices, sampled by a kit flip-flop and by odds_sample_1, a divider slice and its 90 degree stage, end taps and a fill slice.
module odds_block (clk, rst_n, din, dout, tout, tout_n, div, div_n, quarter, quarter_n);
  input clk;
  input rst_n;
  input din;
  output dout;
  output tout;
  output tout_n;
  output div;
  output div_n;
  output quarter;
  output quarter_n;

  wire line_0, line_1, line_2, line_3, line_4;
  wire test_1, test_2, test_3;

  sg13g2_buf_1 input_buffer (.A(din), .X(line_0));

  // core-supply line
  odds_delay_1 delay_0 (.A(line_0), .Y(line_1));
  odds_delay_1 delay_1 (.A(line_1), .Y(line_2));
  odds_delay_1 delay_2 (.A(line_2), .Y(line_3));
  odds_delay_1 delay_3 (.A(line_3), .Y(line_4));

  sg13g2_dfrbp_1 sample (.CLK(clk), .RESET_B(rst_n), .D(line_4), .Q(dout), .Q_N());

  // test-supply line, abutted and FIXED under the VDDT stripe by test_supply.tcl
  odds_tdelay_1 test_delay_0 (.A(line_0), .Y(test_1));
  odds_tdelay_1 test_delay_1 (.A(test_1), .Y(test_2));
  odds_tdelay_1 test_delay_2 (.A(test_2), .Y(test_3));

  odds_sample_1 test_sample (.CLK(clk), .D(test_3), .Q(tout), .QN(tout_n));

  // divider slice, toggling on every rising clk edge
  odds_tff_1 divide (.CLK(clk), .RN(rst_n), .Q(div), .QN(div_n));

  // the divider's 90 degree stage, taking the slice's Q on every falling clk edge
  odds_dffn_1 divide_90 (.CLK(clk), .D(div), .RN(rst_n), .Q(quarter), .QN(quarter_n));

  odds_endtap endtap_0 ();
  odds_endtap endtap_1 ();
  odds_fill_1 fill_0 ();
endmodule
