// Reset test for hop_logic: no output may be X or Z once RST_N has been asserted
`timescale 1ns / 1ps

module hop_logic_reset_tb;

  // Gate-level netlists take a few unit delays from RST_N falling to the outputs
  localparam real SETTLE = 4.0;
  localparam real SAMPLE = 0.5;

  logic [1:0] band = 2'bxx;
  logic hop = 1'bx;
  logic rst_n = 1'bx;
  wire div_cw, div_ccw, div_dc, cap_a, cap_b;
  wire [4:0] outputs = {div_cw, div_ccw, div_dc, cap_a, cap_b};

  hop_logic dut (
      .BAND   (band),
      .HOP    (hop),
      .RST_N  (rst_n),
      .DIV_CW (div_cw),
      .DIV_CCW(div_ccw),
      .DIV_DC (div_dc),
      .CAP_A  (cap_a),
      .CAP_B  (cap_b)
  );

  int samples = 0;
  int unknowns = 0;
  bit armed = 0;

  function automatic string line_name(input int i);
    case (i)
      4: return "DIV_CW";
      3: return "DIV_CCW";
      2: return "DIV_DC";
      1: return "CAP_A";
      default: return "CAP_B";
    endcase
  endfunction

  task automatic inspect(input string when);
    samples++;
    for (int i = 0; i < 5; i++)
      if ($isunknown(outputs[i])) begin
        unknowns++;
        $display("UNKNOWN at %0t (%s): %s is %b, BAND=%b HOP=%b RST_N=%b", $realtime, when, line_name(i),
                 outputs[i], band, hop, rst_n);
      end
  endtask

  // regular samples, and every change in between
  always #(SAMPLE) if (armed) inspect("sample");
  always @(outputs) if (armed) inspect("change");

  // HOP and BAND levels applied under reset, unknowns included
  localparam int HOP_LEVELS = 6;
  localparam logic [HOP_LEVELS-1:0] HOP_KNOWN = 6'b011011;
  localparam logic [HOP_LEVELS-1:0] HOP_VALUE = 6'b010010;
  localparam logic [HOP_LEVELS-1:0] HOP_FLOAT = 6'b100000;

  function automatic logic hop_level(input int i);
    if (HOP_KNOWN[i]) return HOP_VALUE[i];
    return HOP_FLOAT[i] ? 1'bz : 1'bx;
  endfunction

  function automatic logic [1:0] band_level(input int i);
    case (i)
      0: return 2'bxx;
      1: return 2'bzz;
      2: return 2'bx0;
      3: return 2'b1z;
      4: return 2'b01;
      5: return 2'b10;
      6: return 2'b11;
      7: return 2'b00;
      8: return 2'b0x;
      default: return 2'bz1;
    endcase
  endfunction

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // power-up: everything unknown and no HOP edge yet
    #(3.0);
    rst_n = 0;
    #(SETTLE);
    armed = 1;
    inspect("reset applied");
    #(10.0);

    // reset held while HOP toggles through known and unknown levels
    for (int i = 0; i < 10; i++)
      for (int j = 0; j < HOP_LEVELS; j++) begin
        band = band_level(i);
        hop = hop_level(j);
        #(2.5);
      end

    // release between edges, then hop with a known BAND
    hop = 0;
    band = 2'b10;
    #(5.0);
    rst_n = 1;
    #(5.0);
    for (int code = 0; code < 4; code++) begin
      band = 2'(code);
      #(6.0) hop = 1;
      #(10.0) hop = 0;
      #(4.0);
    end

    armed = 0;
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
