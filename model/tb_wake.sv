`timescale 1ns/1ps
// Wake of the model with the search logic, traced for reclatch.model_bench.

module tb_wake;
  // CAL_CLK at the carrier / 16, first rise as in the transistor benches
  localparam real CLK_PERIOD_NS = 16.0 / 2.44;
  localparam real CLK_FIRST_NS = CLK_PERIOD_NS / 4.0 + 0.05;
  localparam real EN_NS = 2.05;
  localparam real TRACE_STEP_NS = 0.05;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  wire        det_p, det_n, done;
  wire  [3:0] code_p, code_n;

  reclatch_model model (
      .en, .clk, .code_p, .code_n, .det_p, .det_n
  );

  zvs_search search (
      .clk, .en, .det_p, .det_n,
      .preset(1'b0), .preset_code_p(4'd0), .preset_code_n(4'd0),
      .code_p, .code_n, .done
  );

  initial begin
    #(CLK_FIRST_NS);
    forever begin
      clk = 1'b1;
      #(CLK_PERIOD_NS / 2.0);
      clk = 1'b0;
      #(CLK_PERIOD_NS / 2.0);
    end
  end

  string params_path, trace_path;
  real vdd_override, stop_ns, done_ns;
  integer trace;

  always @(posedge done) done_ns = $realtime - EN_NS;

  initial begin
    done_ns = -1.0;
    stop_ns = 250.0;
    if ($value$plusargs("params=%s", params_path)) model.load(params_path);
    if ($value$plusargs("vdd=%f", vdd_override)) model.vdd = vdd_override;
    void'($value$plusargs("stop_ns=%f", stop_ns));
    if (!$value$plusargs("trace=%s", trace_path)) trace_path = "wake.txt";

    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "tb_wake: cannot write %s", trace_path);
    $fdisplay(trace, "time_ns en pout_dbm pdc_mw von_p_pct von_n_pct code_p code_n det_p det_n done");

    #(EN_NS) en = 1'b1;

    while ($realtime < stop_ns) begin
      $fdisplay(trace, "%.3f %0d %.5f %.4f %.4f %.4f %0d %0d %0d %0d %0d", $realtime, en,
                model.pout_dbm, model.pdc_mw, model.von_p_pct, model.von_n_pct,
                code_p, code_n, det_p, det_n, done);
      #(TRACE_STEP_NS);
    end
    $fclose(trace);

    $display("en_ns = %.3f", EN_NS);
    $display("done_ns = %.3f", done_ns);
    $display("code_p = %0d", code_p);
    $display("code_n = %0d", code_n);
    $display("pout_dbm = %.5f", model.pout_dbm);
    $display("pdc_mw = %.4f", model.pdc_mw);
    $display("pae_pct = %.4f", model.pae_pct);
    $display("von_p_pct = %.4f", model.von_p_pct);
    $display("von_n_pct = %.4f", model.von_n_pct);
    $display("c_opt_pf = %.5f", model.c_opt_pf);
    $finish;
  end

endmodule
