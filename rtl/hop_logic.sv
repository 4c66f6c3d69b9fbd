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
  logic next_cw, next_ccw, next_dc, next_cap_a, next_cap_b;

  always_comb begin
    next_cw    = BAND == 2'b11;
    next_ccw   = BAND == 2'b01;
    next_dc    = !BAND[0];
    next_cap_a = BAND != 2'b11;
    next_cap_b = BAND == 2'b01;
  end

  // registers
  always_ff @(posedge HOP or negedge RST_N) begin
    if (!RST_N) begin
      DIV_CW  <= 1'b0;
      DIV_CCW <= 1'b0;
      DIV_DC  <= 1'b1;
      CAP_A   <= 1'b1;
      CAP_B   <= 1'b0;
    end else begin
      DIV_CW  <= next_cw;
      DIV_CCW <= next_ccw;
      DIV_DC  <= next_dc;
      CAP_A   <= next_cap_a;
      CAP_B   <= next_cap_b;
    end
  end

endmodule
