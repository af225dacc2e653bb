// Self-checking bench of zvs_search with the real-number model as its plant (Icarus, -g2012)
`timescale 1ps/1ps

module tb_zvs_search;
  localparam int TCK = 6557;          // CAL_CLK 152.5 MHz
  localparam int SKEW = 20;           // how close to a clk rise DET moves
  localparam real MARGIN_PCT = 1.0;   // least distance of a trial code from its threshold

  typedef enum {PLAIN, EN_DROP, CLOCK_STOP} search_event_t;
  typedef enum {DET_DIRECT, DET_LATE, DET_GLITCH} det_path_t;

  // clock
  // clk_on changes only while clk_free is low, so a stop leaves no runt pulse.
  logic clk_free = 1'b0;
  logic clk_on = 1'b1;
  wire  clk = clk_free & clk_on;

  always begin
    #(TCK / 2) clk_free = 1'b1;
    #(TCK - TCK / 2) clk_free = 1'b0;
  end

  // logic and plant
  logic       en = 1'b0, preset = 1'b0, read_strobe = 1'b0;
  logic [3:0] preset_code_p = 4'd0, preset_code_n = 4'd0;
  logic       det_p, det_n;
  wire  [3:0] code_p, code_n;
  wire        done, read_data;
  wire        plant_det_p, plant_det_n;

  zvs_search dut (.*);

  reclatch_model plant (
      .en    (en),
      .clk   (clk),
      .code_p(code_p),
      .code_n(code_n),
      .det_p (plant_det_p),
      .det_n (plant_det_n)
  );

  // A second copy of the model, always on, gives each code's settled
  // turn-on voltage for the expected result.
  logic       probe_en = 1'b0;
  logic [3:0] probe_code_p = 4'd0, probe_code_n = 4'd0;

  reclatch_model probe (
      .en    (probe_en),
      .clk   (1'b0),
      .code_p(probe_code_p),
      .code_n(probe_code_n),
      .det_p (),
      .det_n ()
  );

  // edges since en rose
  int edges = 0;

  always @(posedge clk or negedge en) begin
    if (!en) edges <= 0;
    else     edges <= edges + 1;
  end

  // DET path
  // DET_LATE delivers each decision SKEW before the next rise. DET_GLITCH
  // inverts DET across every edge that is not a read edge (6, 8, 10, 12),
  // switching SKEW after the edge before it, so only the read edges see the
  // plant's own decisions.
  det_path_t det_path = DET_DIRECT;
  logic late_p = 1'b0, late_n = 1'b0, glitch = 1'b0;

  always @(plant_det_p) late_p <= #(TCK - SKEW) plant_det_p;
  always @(plant_det_n) late_n <= #(TCK - SKEW) plant_det_n;

  function automatic bit read_edge(input int edge_number);
    return edge_number >= 6 && edge_number <= 12 && edge_number % 2 == 0;
  endfunction

  always @(posedge clk) begin
    #(SKEW) glitch = det_path == DET_GLITCH && en && !read_edge(edges + 1);
  end

  assign det_p = (det_path == DET_LATE ? late_p : plant_det_p) ^ glitch;
  assign det_n = (det_path == DET_LATE ? late_n : plant_det_n) ^ glitch;

  // bookkeeping
  int    failures = 0, checks = 0, cases = 0;
  bit    covered_p[16], covered_n[16];
  string cases_dir = "tests/cases";

  // expected codes of the present plant set-up, cleared by every change
  bit known_valid = 0;
  int known_p, known_n;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t ps: %s (code_p %b, code_n %b, done %b)", $time, what, code_p, code_n, done);
    end
  endtask

  function automatic bit outputs_known();
    logic [9:0] bits;
    bits = {code_p, code_n, done, read_data};
    for (int i = 0; i < 10; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) return 0;
    return 1;
  endfunction

  // plant set-up
  task automatic use_file(input string file, input real vdd);
    plant.load({cases_dir, "/", file});
    probe.load({cases_dir, "/", file});
    plant.vdd = vdd;
    probe.vdd = vdd;
    known_valid = 0;
  endtask

  task automatic place(input real c0_p, input real c0_n);
    plant.c0_p_pf = c0_p;
    plant.c0_n_pf = c0_n;
    probe.c0_p_pf = c0_p;
    probe.c0_n_pf = c0_n;
    known_valid = 0;
  endtask

  // expected codes
  // The probe is given the codes that a correct search tries and waits at
  // each until the turn-on voltage stops moving. A trial reads high where that
  // voltage is above the threshold plus the side's offset, and a bit that
  // reads high is cleared, from the MSB down.
  task automatic settle_probe(input string what);
    real last_p, last_n;
    bit  settled;
    settled = 0;
    last_p = probe.von_p_pct;
    last_n = probe.von_n_pct;
    repeat (500) begin
      #2000;
      if (magnitude(probe.von_p_pct - last_p) < 1.0e-3 && magnitude(probe.von_n_pct - last_n) < 1.0e-3)
        settled = 1;
      last_p = probe.von_p_pct;
      last_n = probe.von_n_pct;
      if (settled) break;
    end
    check(settled, {what, ": probe turn-on voltage settles"});
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic expected_codes(input string what, output int want_p, output int want_n);
    int  trial_p, trial_n;
    real limit_p, limit_n, margin;
    if (known_valid) begin
      want_p = known_p;
      want_n = known_n;
      return;
    end

    probe_en = 1'b1;
    limit_p = probe.threshold_pct + probe.offset_p_pct;
    limit_n = probe.threshold_pct + probe.offset_n_pct;
    margin = 1.0e9;
    want_p = 0;
    want_n = 0;
    for (int b = 3; b >= 0; b--) begin
      trial_p = want_p | (1 << b);
      trial_n = want_n | (1 << b);
      probe_code_p = trial_p[3:0];
      probe_code_n = trial_n[3:0];
      settle_probe($sformatf("%s, trials %0d and %0d", what, trial_p, trial_n));
      if (!(probe.von_p_pct > limit_p)) want_p = trial_p;
      if (!(probe.von_n_pct > limit_n)) want_n = trial_n;
      if (magnitude(probe.von_p_pct - limit_p) < margin) margin = magnitude(probe.von_p_pct - limit_p);
      if (magnitude(probe.von_n_pct - limit_n) < margin) margin = magnitude(probe.von_n_pct - limit_n);
    end
    check(margin >= MARGIN_PCT,
          $sformatf("%s: every trial at least %.1f%% from its threshold, nearest %.2f", what, MARGIN_PCT, margin));
    known_p = want_p;
    known_n = want_n;
    known_valid = 1;
  endtask

  // readout
  task automatic read_back(input string what, input logic [8:0] want);
    logic [8:0] got;
    logic [7:0] codes;
    codes = {code_p, code_n};
    @(negedge clk) read_strobe = 1'b1;
    @(negedge clk) read_strobe = 1'b0;
    got[8] = read_data;
    for (int i = 7; i >= 0; i--) begin
      @(negedge clk) got[i] = read_data;
    end
    cases++;
    check(got === want, $sformatf("%s: read back %b, want %b", what, got, want));
    check({code_p, code_n} === codes, {what, ": codes unchanged by the read"});
  endtask

  // Power down, then raise en a set time after a clk rise.
  task automatic power_cycle(input int en_delay);
    en = 1'b0;
    preset = 1'b0;
    repeat (3) @(posedge clk);
    #(en_delay) en = 1'b1;
  endtask

  task automatic run_search(input string what, input search_event_t action = PLAIN,
                            input int event_edge = 0, input int en_delay = TCK / 4);
    int want_p, want_n, done_edge;
    logic [7:0] held;
    bit done_early;

    expected_codes(what, want_p, want_n);
    power_cycle(en_delay);
    done_edge = -1;
    done_early = 0;

    while (edges < 16) begin
      @(posedge clk);
      #1;
      if (done && done_edge < 0) done_edge = edges;

      // en low mid-search: reset at once, then a fresh search
      if (action == EN_DROP && edges == event_edge) begin
        #(TCK / 3) en = 1'b0;
        #10;
        check(code_p == 4'b1000 && code_n == 4'b1000 && !done, {what, ": reset values with en low"});
        repeat (2) @(posedge clk);
        #(TCK / 4) en = 1'b1;
        action = PLAIN;
        done_edge = -1;
      end

      // CAL_CLK stopped low mid-search for 30 cycles
      if (action == CLOCK_STOP && edges == event_edge) begin
        held = {code_p, code_n};
        @(negedge clk_free) clk_on = 1'b0;
        repeat (30) begin
          @(posedge clk_free);
          #1;
          check(!done && {code_p, code_n} == held, {what, ": codes hold and done low while the clock is stopped"});
        end
        @(negedge clk_free) clk_on = 1'b1;
        action = PLAIN;
      end

      if (done_edge > 0 && edges > done_edge)
        check(done && code_p == want_p[3:0] && code_n == want_n[3:0], {what, ": codes and done held"});
    end

    cases++;
    check(code_p == want_p[3:0] && code_n == want_n[3:0],
          $sformatf("%s: codes %0d and %0d, want %0d and %0d", what, code_p, code_n, want_p, want_n));
    check(done_edge == 12, $sformatf("%s: done at edge %0d, want 12", what, done_edge));
    check(outputs_known(), {what, ": outputs known"});
    if (code_p == want_p[3:0] && code_n == want_n[3:0] && done_edge == 12) begin
      covered_p[want_p] = 1;
      covered_n[want_n] = 1;
    end
    $display("%s: codes %0d and %0d, expected %0d and %0d, done at edge %0d",
             what, code_p, code_n, want_p, want_n, done_edge);

    read_back({what, ", readout"}, {1'b1, want_p[3:0], want_n[3:0]});
  endtask

  // Preset with en raised just after a clk rise: codes pass at once and
  // done rises at the first edge.
  task automatic run_preset(input string what, input logic [3:0] stored_p, input logic [3:0] stored_n);
    en = 1'b0;
    preset = 1'b1;
    preset_code_p = stored_p;
    preset_code_n = stored_n;
    #10;
    check(code_p == stored_p && code_n == stored_n && !done, {what, ": codes pass with en low"});
    read_back({what, ", readout with en low"}, 9'd0);

    @(posedge clk);
    #200 en = 1'b1;
    @(posedge clk);
    #1;
    cases++;
    check(done && code_p == stored_p && code_n == stored_n, {what, ": done and codes at edge 1"});
    repeat (15) begin
      @(posedge clk);
      #1;
      check(done && code_p == stored_p && code_n == stored_n, {what, ": held"});
    end
    read_back({what, ", readout"}, {1'b1, stored_p, stored_n});

    // The codes were taken at edge 1, so dropping preset keeps them.
    preset = 1'b0;
    preset_code_p = ~stored_p;
    preset_code_n = ~stored_n;
    repeat (5) @(posedge clk);
    #1;
    check(done && code_p == stored_p && code_n == stored_n, {what, ": held after preset falls"});
    check(outputs_known(), {what, ": outputs known"});
    read_back({what, ", readout after preset falls"}, {1'b1, stored_p, stored_n});
  endtask

  // Targets for the sweep of every code: the p side takes k and the n side
  // (7k + 5) mod 16, each placed half a step inside its code.
  real sweep_c0_p[16] = '{0.72817, 0.71117, 0.69417, 0.67717, 0.66017, 0.64317, 0.62617, 0.60917,
                          0.59217, 0.57517, 0.55817, 0.54117, 0.52417, 0.50717, 0.49017, 0.47317};
  real sweep_c0_n[16] = '{0.63650, 0.51750, 0.67050, 0.55150, 0.70450, 0.58550, 0.46650, 0.61950,
                          0.50050, 0.65350, 0.53450, 0.68750, 0.56850, 0.72150, 0.60250, 0.48350};

  initial begin
    void'($value$plusargs("cases=%s", cases_dir));

    // every code of both sides
    for (int k = 0; k < 16; k++) begin
      use_file("logic_tt.txt", 1.8);
      place(sweep_c0_p[k], sweep_c0_n[k]);
      run_search($sformatf("sweep %0d", k));
    end

    // supply and corners
    use_file("logic_tt.txt", 1.62);
    run_search("tt at 1.62 V");
    use_file("logic_tt.txt", 1.98);
    run_search("tt at 1.98 V");
    use_file("logic_ss_cold.txt", 1.62);
    run_search("ss_cold");
    use_file("logic_ss_hot.txt", 1.62);
    run_search("ss_hot");
    use_file("logic_ff_cold.txt", 1.98);
    run_search("ff_cold");
    use_file("logic_weak_switch.txt", 1.8);
    run_search("weak switch");

    // en and clock events
    use_file("logic_tt.txt", 1.8);
    place(sweep_c0_p[11], sweep_c0_n[11]);
    run_search("en dropped at edge 8", EN_DROP, 8);
    run_search("en dropped at edge 11", EN_DROP, 11);
    run_search("clock stopped after edge 7", CLOCK_STOP, 7);
    run_search("clock stopped after edge 10", CLOCK_STOP, 10);
    run_search("en 20 ps after a clk rise", PLAIN, 0, SKEW);
    use_file("logic_ff_cold.txt", 1.98);
    run_search("ff_cold, en 20 ps after a clk rise", PLAIN, 0, SKEW);

    // DET moving near a clk rise
    use_file("logic_tt.txt", 1.8);
    place(sweep_c0_p[6], sweep_c0_n[6]);
    det_path = DET_LATE;
    run_search("DET 20 ps before the read edge");
    det_path = DET_GLITCH;
    run_search("DET inverted across the unread edges");
    place(sweep_c0_p[9], sweep_c0_n[9]);
    run_search("DET inverted across the unread edges, second targets");
    det_path = DET_DIRECT;

    // preset
    run_preset("preset 9 and 6", 4'd9, 4'd6);
    run_preset("preset 0 and 15", 4'd0, 4'd15);
    use_file("logic_ss_hot.txt", 1.62);
    run_search("ss_hot after preset");

    // coverage
    for (int code = 0; code < 16; code++) begin
      check(covered_p[code], $sformatf("a search ends on code %0d of the p side", code));
      check(covered_n[code], $sformatf("a search ends on code %0d of the n side", code));
    end

    $display("checks %0d", checks);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end
endmodule
