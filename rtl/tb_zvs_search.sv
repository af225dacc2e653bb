// First-cut self-checking bench for zvs_search (Icarus, -g2012).
// det is (code > target) only in the cycle the logic reads it (after edges
// 5, 7, 9, 11, read at 6, 8, 10, 12) and random otherwise, so reading det at
// any other edge breaks the result.
`timescale 1ps/1ps

module tb_zvs_search;
  localparam int TCK = 6557;  // ps, CAL_CLK 152.5 MHz

  logic       clk = 1'b0;
  logic       en, det_p, det_n, preset;
  logic [3:0] preset_code_p, preset_code_n;
  logic       read_strobe = 1'b0;
  wire  [3:0] code_p, code_n;
  wire        done, read_data;

  int passed = 0, failed = 0;
  int edge_n;           // clk rises since en rose

  zvs_search dut (.*);

  always #(TCK/2) clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %0t ps: %s (code_p=%b code_n=%b done=%b)",
               $time, what, code_p, code_n, done);
    end
  endtask

  task automatic no_x(input string what);
    // (^v) is x if any bit is x or z; Icarus 13 mis-evaluates $isunknown
    // on a concatenation here.
    check((^{code_p, code_n, done}) !== 1'bx, {what, ": outputs known"});
  endtask

  // Power down, then raise en away from a clock edge.
  task automatic power_cycle();
    en = 1'b0;
    det_p = 1'b0; det_n = 1'b0;
    repeat (2) @(posedge clk);
    #(TCK/4) en = 1'b1;
    edge_n = 0;
  endtask

  // Strobe one edge, then shift out done, code_p and code_n MSB first.
  task automatic read_back(input string what);
    logic [8:0] want, got;
    want = {done, code_p, code_n};
    @(negedge clk) read_strobe = 1'b1;
    @(negedge clk) read_strobe = 1'b0;
    got[8] = read_data;
    for (int i = 7; i >= 0; i--) begin
      @(negedge clk) got[i] = read_data;
    end
    check(got === want, $sformatf("%s: read %b, want %b", what, got, want));
  endtask

  task automatic run_search(input int tp, input int tn);
    int done_edge;
    preset = 1'b0;
    power_cycle();
    done_edge = -1;
    while (edge_n < 16) begin
      @(posedge clk);
      edge_n++;
      #1;
      if (done && done_edge < 0) done_edge = edge_n;
      if (edge_n >= 5 && edge_n <= 11 && edge_n % 2 == 1) begin
        det_p = (code_p > tp[3:0]);
        det_n = (code_n > tn[3:0]);
      end else begin
        det_p = $urandom;
        det_n = $urandom;
      end
    end
    check(code_p == tp[3:0], $sformatf("p target %0d got %0d", tp, code_p));
    check(code_n == tn[3:0], $sformatf("n target %0d got %0d", tn, code_n));
    check(done_edge == 12, $sformatf("done at edge %0d, want 12", done_edge));
    no_x("after search");
  endtask

  initial begin
    // Power-up with en low: reset values, nothing unknown.
    en = 1'b0; preset = 1'b0; det_p = 1'b0; det_n = 1'b0;
    preset_code_p = 4'd0; preset_code_n = 4'd0;
    #100;
    no_x("en low, before any clock");
    check(code_p == 4'b1000 && code_n == 4'b1000 && !done, "reset values");

    // All 16 targets on each side, different on p and n.
    for (int t = 0; t < 16; t++) run_search(t, (t * 7 + 5) % 16);

    // Codes and done held after the search.
    repeat (20) begin
      @(posedge clk); #1 det_p = $urandom; det_n = $urandom;
    end
    check(code_p == 4'd15 && code_n == 4'd14 && done, "held after done");
    read_back("readout after search");

    // en low again: back to reset values at once.
    #(TCK/3) en = 1'b0;
    #10;
    check(code_p == 4'b1000 && code_n == 4'b1000 && !done, "async reset");
    no_x("after async reset");

    // Preset: pass-through with en low, done at edge 1, held.
    preset = 1'b1; preset_code_p = 4'd9; preset_code_n = 4'd6;
    #10;
    check(code_p == 4'd9 && code_n == 4'd6 && !done, "preset while en low");
    repeat (2) @(posedge clk);
    #(TCK/4) en = 1'b1;
    @(posedge clk); #1;
    check(done, "preset: done at edge 1");
    check(code_p == 4'd9 && code_n == 4'd6, "preset codes at edge 1");
    repeat (15) begin
      @(posedge clk); #1 det_p = $urandom; det_n = $urandom;
      check(done && code_p == 4'd9 && code_n == 4'd6, "preset held");
    end
    // preset falling during the burst keeps the captured codes.
    preset = 1'b0; preset_code_p = 4'd0; preset_code_n = 4'd0;
    repeat (15) @(posedge clk);
    #1 check(done && code_p == 4'd9 && code_n == 4'd6, "preset released, held");
    read_back("readout after preset");
    no_x("after preset");

    // Search still correct after a preset burst.
    run_search(3, 12);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
