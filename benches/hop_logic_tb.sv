// Self-checking testbench for hop_logic, RTL or gate-level netlist
`timescale 1ns / 1ps

module hop_logic_tb;

  // HOP has a 20 ns period. BAND moves 6 ns ahead of HOP rising and outputs are checked
  // 4 ns after an edge, which leaves room for the unit delays of a gate-level netlist.
  localparam real PERIOD = 20.0;
  localparam real SETUP = 6.0;
  localparam real SETTLE = 4.0;

  // A release of RST_N closer to HOP rising than this may go either way. The gate-level
  // netlist puts unequal numbers of unit-delay cells on the HOP and RST_N paths.
  localparam real RECOVERY = 3.0;

  // Simulated-time limit, so a stuck bench ends without its result line
  localparam real TIME_LIMIT = 20000.0;

  // {DIV_CW, DIV_CCW, DIV_DC, CAP_A, CAP_B}
  localparam logic [4:0] RESET_STATE = 5'b00110;

  logic [1:0] band;
  logic hop;
  logic rst_n;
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

  int checks = 0;
  int failures = 0;
  bit watch = 0;

  // band table
  function automatic logic [4:0] expected(input logic [1:0] code);
    case (code)
      2'b01:   return 5'b01011;
      2'b10:   return 5'b00110;
      2'b11:   return 5'b10000;
      2'b00:   return 5'b00110;
      default: return 5'bxxxxx;
    endcase
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t: %s (BAND=%b RST_N=%b HOP=%b, outputs %b)", $realtime, what, band, rst_n, hop,
             outputs);
  endtask

  task automatic check(input logic [4:0] want, input string what);
    checks++;
    if (outputs !== want) fail($sformatf("%s, expected %b", what, want));
  endtask

  task automatic check_either(input logic [4:0] first, input logic [4:0] second, input string what);
    checks++;
    if (outputs !== first && outputs !== second) fail($sformatf("%s, expected %b or %b", what, first, second));
  endtask

  task automatic wait_until(input real moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  // The lines may move only just after HOP rising or RST_N falling
  always @(outputs)
    if (watch) fail("output moved between HOP edges");

  // One HOP period to code: entered and left 6 ns ahead of HOP rising, with HOP low.
  // BAND visits the other three codes while HOP is high.
  task automatic hop_to(input logic [1:0] code);
    real rise;
    rise = $realtime + SETUP;
    band = code;

    wait_until(rise);
    watch = 0;
    hop = 1;
    wait_until(rise + SETTLE);
    check(expected(code), "after HOP rising");
    watch = 1;

    for (int k = 1; k < 4; k++) begin
      wait_until(rise + SETTLE + 1.5 * k);
      band = code ^ 2'(k);
    end
    wait_until(rise + 9.0);
    check(expected(code), "held while BAND moved");

    wait_until(rise + PERIOD / 2);
    hop = 0;
    wait_until(rise + 13.0);
    check(expected(code), "held after HOP falling");
    wait_until(rise + PERIOD - SETUP);
  endtask

  // The hop two periods after the edge that rise marks, and the wait up to the next BAND change
  task automatic hop_after_release(input real rise, input logic [1:0] to, input string what);
    wait_until(rise + 2 * PERIOD);
    watch = 0;
    hop = 1;
    wait_until(rise + 2 * PERIOD + SETTLE);
    check(expected(to), what);
    watch = 1;
    wait_until(rise + 2.5 * PERIOD);
    hop = 0;
    wait_until(rise + 3 * PERIOD - SETUP);
  endtask

  // RST_N falls at HOP rising plus offset while BAND asks for a hop from band `from` to `to`.
  // Reset is held over one more HOP edge and released between edges, with HOP high or low.
  task automatic reset_across_edge(input real offset, input logic [1:0] from, input logic [1:0] to,
                                   input bit release_high);
    real rise;
    hop_to(from);
    rise = $realtime + SETUP;
    watch = 0;
    band = to;

    fork
      begin
        wait_until(rise);
        hop = 1;
      end
      begin
        wait_until(rise + offset);
        rst_n = 0;
      end
    join
    wait_until(rise + 1.0 + SETTLE);
    check(RESET_STATE, "reset across HOP rising");
    watch = 1;

    // held reset ignores HOP and BAND
    wait_until(rise + PERIOD / 2);
    hop = 0;
    wait_until(rise + 12.0);
    band = from;
    wait_until(rise + PERIOD);
    hop = 1;
    wait_until(rise + PERIOD + SETTLE);
    check(RESET_STATE, "HOP rising under reset");

    // release between edges
    if (release_high) begin
      wait_until(rise + 25.0);
      rst_n = 1;
    end
    wait_until(rise + 1.5 * PERIOD);
    hop = 0;
    wait_until(rise + 34.0);
    band = to;
    if (!release_high) begin
      wait_until(rise + 35.0);
      rst_n = 1;
    end
    wait_until(rise + 38.0);
    check(RESET_STATE, "released between edges");

    hop_after_release(rise, to, "first hop after release");
  endtask

  // RST_N is asserted between edges and released at HOP rising plus offset
  task automatic release_near_edge(input real offset, input logic [1:0] from, input logic [1:0] to);
    real rise;
    hop_to(from);
    rise = $realtime + SETUP;
    watch = 0;
    rst_n = 0;
    band = to;

    wait_until(rise);
    hop = 1;
    wait_until(rise + SETTLE);
    check(RESET_STATE, "reset between edges");
    watch = 1;
    wait_until(rise + PERIOD / 2);
    hop = 0;

    wait_until(rise + PERIOD - RECOVERY - 1.0);
    watch = 0;
    fork
      begin
        wait_until(rise + PERIOD);
        hop = 1;
      end
      begin
        wait_until(rise + PERIOD + offset);
        rst_n = 1;
      end
    join
    wait_until(rise + PERIOD + RECOVERY + SETTLE);
    if (offset <= -RECOVERY) check(expected(to), "release well ahead of HOP rising");
    else if (offset >= RECOVERY) check(RESET_STATE, "release well after HOP rising");
    else check_either(RESET_STATE, expected(to), "release at HOP rising");
    watch = 1;
    wait_until(rise + 1.5 * PERIOD);
    hop = 0;

    hop_after_release(rise, to, "first whole period after release");
  endtask

  // Every ordered pair of codes, hop after hop
  localparam int HOPS = 17;
  localparam logic [2*HOPS-1:0] PAIRS = {
    2'd0, 2'd0, 2'd1, 2'd0, 2'd2, 2'd0, 2'd3, 2'd1, 2'd1, 2'd2, 2'd1, 2'd3, 2'd2, 2'd2, 2'd3, 2'd3, 2'd0
  };

  initial begin
    $timeformat(-9, 2, " ns", 0);

    // power-up reset
    band = 2'b00;
    hop = 0;
    rst_n = 0;
    #(SETTLE);
    check(RESET_STATE, "reset at power-up");
    watch = 1;
    #(2.0);
    rst_n = 1;
    wait_until(PERIOD - SETUP);
    check(RESET_STATE, "released before the first hop");

    for (int i = HOPS - 1; i >= 0; i--) hop_to(PAIRS[2*i+:2]);

    // repeated hops to one code
    for (int code = 0; code < 4; code++) repeat (3) hop_to(2'(code));

    // RST_N falling around HOP rising
    reset_across_edge(-1.0, 2'b11, 2'b01, 0);
    reset_across_edge(-1.0, 2'b01, 2'b11, 1);
    reset_across_edge(-0.1, 2'b11, 2'b01, 1);
    reset_across_edge(-0.1, 2'b01, 2'b11, 0);
    reset_across_edge(0.0, 2'b11, 2'b01, 0);
    reset_across_edge(0.0, 2'b01, 2'b11, 1);
    reset_across_edge(0.1, 2'b11, 2'b01, 1);
    reset_across_edge(0.1, 2'b01, 2'b11, 0);
    reset_across_edge(1.0, 2'b11, 2'b01, 0);
    reset_across_edge(1.0, 2'b01, 2'b11, 1);

    // RST_N rising around HOP rising
    release_near_edge(-RECOVERY, 2'b01, 2'b11);
    release_near_edge(-RECOVERY, 2'b11, 2'b01);
    release_near_edge(-0.2, 2'b01, 2'b11);
    release_near_edge(-0.2, 2'b11, 2'b01);
    release_near_edge(0.0, 2'b01, 2'b11);
    release_near_edge(0.0, 2'b11, 2'b01);
    release_near_edge(0.2, 2'b01, 2'b11);
    release_near_edge(0.2, 2'b11, 2'b01);
    release_near_edge(RECOVERY, 2'b01, 2'b11);
    release_near_edge(RECOVERY, 2'b11, 2'b01);

    watch = 0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $display("hop_logic_tb: no result by %0t", $realtime);
    $fatal(1);
  end

endmodule
