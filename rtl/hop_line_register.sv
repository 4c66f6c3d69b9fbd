// hop_line_register: one switch line's register, cleared by RST_N.
// Synthesis keeps every instance whole. Otherwise it merges registers that take the same
// decode (DIV_CCW with CAP_B, DIV_CW with CAP_A) and loads one flop with two lines.
(* keep_hierarchy *)
module hop_line_register (
    input  logic HOP,
    input  logic RST_N,
    input  logic D,
    output logic Q
);

  always_ff @(posedge HOP or negedge RST_N) begin
    if (!RST_N) Q <= 1'b0;
    else Q <= D;
  end

endmodule
