// hop_logic: band select for the divider mode and the tank's capacitor bank.
// BAND is decoded ahead of the registers, so a hop costs only clock-to-Q and one driver
// between the HOP edge and the switch gates. RST_N clears to band 2 (DC mode, CAP_A on)
// at once, without a HOP edge. BAND = 00 is not a carrier and selects band 2 as well.
module hop_logic (
    input  logic [1:0] BAND,
    input  logic       HOP,
    input  logic       RST_N,
    output logic       DIV_CW,
    output logic       DIV_CCW,
    output logic       DIV_DC,
    output logic       CAP_A,
    output logic       CAP_B
);

  // decode
  logic next_cw, next_ccw, next_dc_n, next_cap_a_n, next_cap_b;

  always_comb begin
    next_cw      = BAND == 2'b11;
    next_ccw     = BAND == 2'b01;
    next_dc_n    = BAND[0];
    next_cap_a_n = BAND == 2'b11;
    next_cap_b   = BAND == 2'b01;
  end

  // registers
  // DIV_DC and CAP_A are held as their complements, so every register clears on reset.
  // Clear flops have a shorter clock-to-Q than set flops in the kit's library.
  logic cw, ccw, dc_n, cap_a_n, cap_b;

  hop_line_register cw_register (.HOP, .RST_N, .D(next_cw), .Q(cw));
  hop_line_register ccw_register (.HOP, .RST_N, .D(next_ccw), .Q(ccw));
  hop_line_register dc_register (.HOP, .RST_N, .D(next_dc_n), .Q(dc_n));
  hop_line_register cap_a_register (.HOP, .RST_N, .D(next_cap_a_n), .Q(cap_a_n));
  hop_line_register cap_b_register (.HOP, .RST_N, .D(next_cap_b), .Q(cap_b));

  // drivers
  assign DIV_CW  = cw;
  assign DIV_CCW = ccw;
  assign DIV_DC  = !dc_n;
  assign CAP_A   = !cap_a_n;
  assign CAP_B   = cap_b;

endmodule
