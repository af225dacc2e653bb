`timescale 1ns/1ps
// Steady figures of the model at every bank code, both sides set alike.

module tb_sweep;
  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic [3:0] code = 4'd0;
  wire        det_p, det_n;

  reclatch_model model (
      .en, .clk, .code_p(code), .code_n(code), .det_p, .det_n
  );

  string params_path;
  real vdd_override;

  initial begin
    if ($value$plusargs("params=%s", params_path)) model.load(params_path);
    if ($value$plusargs("vdd=%f", vdd_override)) model.vdd = vdd_override;

    // The first code waits out the wake, later ones only the drain's settling.
    en = 1'b1;
    #300;
    $display("code c_p_pf c_n_pf pout_dbm pdc_mw pae_pct von_p_pct von_n_pct");
    for (int step = 0; step < 16; step++) begin
      code = step[3:0];
      #50;
      $display("%0d %.5f %.5f %.5f %.4f %.4f %.4f %.4f", code, model.c_p_pf, model.c_n_pf, model.pout_dbm,
               model.pdc_mw, model.pae_pct, model.von_p_pct, model.von_n_pct);
    end
    $finish;
  end

endmodule
