`timescale 1ns/1ps
// Real-number model of the Reclatch amplifier: output power and turn-on drain
// voltage against bank code, supply and corner, with the wake-up envelope, the
// drain's settling after a code change and the two ZVS comparators. The
// corner enters only through the parameter file that load() reads, which the
// model bench fits to block runs of the transistor circuit at that corner.

module reclatch_model (
    input  logic       en,
    input  logic       clk,
    input  logic [3:0] code_p,
    input  logic [3:0] code_n,
    output logic       det_p,
    output logic       det_n
);

  // supply, set by the bench
  real vdd = 1.8;

  // The defaults are the model bench's fit at the typical corner on the drawn
  // core, rounded, so the model runs without a file.

  // Class-E set
  real f0_ghz = 2.44;
  real r_load_ohm = 62.2;
  real c_opt_pf = 0.718;

  // drain capacitance per side, C(code) = c0 + code * c_step
  real c0_p_pf = 0.473;
  real c0_n_pf = 0.473;
  real c_step_p_pf = 0.0122;
  real c_step_n_pf = 0.0122;

  // Losses against the ideal 1.365 VDD^2 / R a side: a fixed part at the
  // fit's supply, a slope with supply, and a quadratic in the capacitance
  // error of each side.
  real loss_db = 7.71;
  real vdd_fit = 1.8;
  real loss_vdd_db_per_v = -2.25;
  real loss_c1_db_per_pf = 1.57;
  real loss_c2_db_per_pf2 = 21.2;

  // Supply power: the drain feeds follow the same Class-E scaling with their
  // own fitted losses, and the driver and bias scale as a power of the supply.
  real feed_loss_db = 3.24;
  real feed_loss_vdd_db_per_v = -1.16;
  real feed_loss_c1_db_per_pf = 3.71;
  real feed_loss_c2_db_per_pf2 = 13.7;
  real driver_mw = 183.0;
  real driver_vdd_exponent = 2.83;
  real drive_mw = 1.0;

  // Turn-on voltage against the capacitance error, quadratic. The slope may
  // have either sign, since it depends on how hard the switch is driven.
  real von_opt_pct = 95.1;
  real von_slope_pct_per_pf = 84.2;
  real von_curve_pct_per_pf2 = 587.0;
  real von_vdd_pct_per_v = 0.22;

  // time constants
  real tau_drain_ns = 1.06;
  real delay_ns = 9.9;
  real tau_bias_ns = 8.3;
  real tau_env_ns = 1.13;
  real env_bias_exponent = 0.2;

  // detector, referred to the drain
  real threshold_pct = 2.77;
  real offset_p_pct = 79.4;
  real offset_n_pct = 79.3;

  // state and outputs
  real time_step_ns = 0.01;
  /* verilator lint_off UNUSEDSIGNAL */
  real pout_dbm = -100.0;
  real pdc_mw = 0.0;
  real pae_pct = 0.0;
  /* verilator lint_on UNUSEDSIGNAL */
  real von_p_pct = 100.0;
  real von_n_pct = 100.0;
  real c_p_pf = 0.60;
  real c_n_pf = 0.60;
  real bias = 0.0;
  real envelope = 0.0;
  real en_time_ns;

  localparam real PI = 3.14159265358979;
  localparam real OFF_DBM = -100.0;

  function automatic real c_code_pf(input real c0, input real c_step, input logic [3:0] code);
    return c0 + code * c_step;
  endfunction

  function automatic real von_fit_pct(input real c_pf);
    real error_pf;
    error_pf = c_pf - c_opt_pf;
    return von_opt_pct + von_vdd_pct_per_v * (vdd - vdd_fit)
           + von_slope_pct_per_pf * error_pf + von_curve_pct_per_pf2 * error_pf * error_pf;
  endfunction

  function automatic real side_loss_db(input real c_pf);
    real error_pf;
    error_pf = c_pf - c_opt_pf;
    return loss_db + loss_vdd_db_per_v * (vdd - vdd_fit)
           + loss_c1_db_per_pf * error_pf + loss_c2_db_per_pf2 * error_pf * error_pf;
  endfunction

  // Class-E power of one side into R, in mW
  function automatic real side_ideal_mw();
    return 1.365 * vdd * vdd / r_load_ohm * 1.0e3;
  endfunction

  function automatic real pout_steady_mw(input real cp_pf, input real cn_pf);
    return side_ideal_mw() * (10.0 ** (-side_loss_db(cp_pf) / 10.0)
                              + 10.0 ** (-side_loss_db(cn_pf) / 10.0));
  endfunction

  function automatic real feed_loss(input real c_pf);
    real error_pf;
    error_pf = c_pf - c_opt_pf;
    return feed_loss_db + feed_loss_vdd_db_per_v * (vdd - vdd_fit)
           + feed_loss_c1_db_per_pf * error_pf + feed_loss_c2_db_per_pf2 * error_pf * error_pf;
  endfunction

  function automatic real feed_steady_mw(input real cp_pf, input real cn_pf);
    return side_ideal_mw() * (10.0 ** (-feed_loss(cp_pf) / 10.0)
                              + 10.0 ** (-feed_loss(cn_pf) / 10.0));
  endfunction

  function automatic real driver_steady_mw();
    return driver_mw * (vdd / vdd_fit) ** driver_vdd_exponent;
  endfunction

  // Icarus 13 mis-runs a case statement on strings, so this is an if chain.
  function automatic bit set_parameter(input string name, input real value);
    if      (name == "vdd")                   vdd = value;
    else if (name == "f0_ghz")                f0_ghz = value;
    else if (name == "r_load_ohm")            r_load_ohm = value;
    else if (name == "c_opt_pf")              c_opt_pf = value;
    else if (name == "c0_p_pf")               c0_p_pf = value;
    else if (name == "c0_n_pf")               c0_n_pf = value;
    else if (name == "c_step_p_pf")           c_step_p_pf = value;
    else if (name == "c_step_n_pf")           c_step_n_pf = value;
    else if (name == "loss_db")               loss_db = value;
    else if (name == "vdd_fit")               vdd_fit = value;
    else if (name == "loss_vdd_db_per_v")     loss_vdd_db_per_v = value;
    else if (name == "loss_c1_db_per_pf")     loss_c1_db_per_pf = value;
    else if (name == "loss_c2_db_per_pf2")    loss_c2_db_per_pf2 = value;
    else if (name == "feed_loss_db")          feed_loss_db = value;
    else if (name == "feed_loss_vdd_db_per_v")  feed_loss_vdd_db_per_v = value;
    else if (name == "feed_loss_c1_db_per_pf")  feed_loss_c1_db_per_pf = value;
    else if (name == "feed_loss_c2_db_per_pf2") feed_loss_c2_db_per_pf2 = value;
    else if (name == "driver_mw")             driver_mw = value;
    else if (name == "driver_vdd_exponent")   driver_vdd_exponent = value;
    else if (name == "drive_mw")              drive_mw = value;
    else if (name == "von_vdd_pct_per_v")     von_vdd_pct_per_v = value;
    else if (name == "von_opt_pct")           von_opt_pct = value;
    else if (name == "von_slope_pct_per_pf")  von_slope_pct_per_pf = value;
    else if (name == "von_curve_pct_per_pf2") von_curve_pct_per_pf2 = value;
    else if (name == "tau_drain_ns")          tau_drain_ns = value;
    else if (name == "delay_ns")              delay_ns = value;
    else if (name == "tau_bias_ns")           tau_bias_ns = value;
    else if (name == "tau_env_ns")            tau_env_ns = value;
    else if (name == "env_bias_exponent")     env_bias_exponent = value;
    else if (name == "threshold_pct")         threshold_pct = value;
    else if (name == "offset_p_pct")          offset_p_pct = value;
    else if (name == "offset_n_pct")          offset_n_pct = value;
    else if (name == "time_step_ns")          time_step_ns = value;
    else return 0;
    return 1;
  endfunction

  // parameter file
  // Every named real above can be set. c_opt_pf is recomputed from f0 and R
  // unless the file gives it, so that a file with only R stays consistent.
  task automatic load(input string path);
    integer fd, count, hash, i;
    string line, name;
    /* verilator lint_off UNUSEDSIGNAL */
    string rest;
    /* verilator lint_on UNUSEDSIGNAL */
    real value;
    bit c_opt_given;

    c_opt_given = 0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "reclatch_model: cannot open %s", path);

    while (!$feof(fd)) begin
      line = "";
      count = $fgets(line, fd);
      if (count == 0) continue;

      hash = -1;
      for (i = 0; i < line.len(); i++)
        if (hash < 0 && line[i] == "#") hash = i;
      if (hash == 0) line = "";
      else if (hash > 0) line = line.substr(0, hash - 1);

      name = "";
      rest = "";
      count = $sscanf(line, "%s %f %s", name, value, rest);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "reclatch_model: %s: cannot parse '%s'", path, line);

      if (name == "c_opt_pf") c_opt_given = 1;
      if (!set_parameter(name, value))
        $fatal(1, "reclatch_model: %s: unknown parameter '%s'", path, name);
    end
    $fclose(fd);

    if (!c_opt_given) c_opt_pf = 0.685 / (2.0 * PI * f0_ghz * r_load_ohm) * 1.0e3;
    c_p_pf = c_code_pf(c0_p_pf, c_step_p_pf, code_p);
    c_n_pf = c_code_pf(c0_n_pf, c_step_n_pf, code_n);
  endtask

  // First-order step of x toward target over dt, exact for a constant target
  function automatic real follow(input real x, input real target, input real dt, input real tau);
    if (tau <= 0.0) return target;
    return target + (x - target) * $exp(-dt / tau);
  endfunction

  always @(posedge en) en_time_ns <= $realtime;

  // Envelope: after en and a dead time the bias settles with tau_bias and
  // the output amplitude follows a power of the bias with tau_env. The power
  // is below one because the amplitude saturates before the bias has settled. The drain capacitance
  // of each side follows its code with tau_drain. With no swing the drain sits
  // at the supply, so the turn-on voltage starts from 100% and moves to its
  // fitted value with the amplitude.
  initial begin
    c_p_pf = c_code_pf(c0_p_pf, c_step_p_pf, code_p);
    c_n_pf = c_code_pf(c0_n_pf, c_step_n_pf, code_n);
    forever begin
      #(time_step_ns);
      if (en === 1'b1 && $realtime - en_time_ns >= delay_ns)
        bias = follow(bias, 1.0, time_step_ns, tau_bias_ns);
      else if (en !== 1'b1)
        bias = 0.0;
      envelope = (en === 1'b1) ? follow(envelope, bias ** env_bias_exponent, time_step_ns, tau_env_ns) : 0.0;

      c_p_pf = follow(c_p_pf, c_code_pf(c0_p_pf, c_step_p_pf, code_p), time_step_ns, tau_drain_ns);
      c_n_pf = follow(c_n_pf, c_code_pf(c0_n_pf, c_step_n_pf, code_n), time_step_ns, tau_drain_ns);

      von_p_pct = 100.0 + envelope * (von_fit_pct(c_p_pf) - 100.0);
      von_n_pct = 100.0 + envelope * (von_fit_pct(c_n_pf) - 100.0);

      if (envelope * envelope > 1.0e-10)
        pout_dbm = 10.0 * $log10(pout_steady_mw(c_p_pf, c_n_pf)) + 20.0 * $log10(envelope);
      else
        pout_dbm = OFF_DBM;

      // The driver and bias draw from en on, the feeds with the swing.
      pdc_mw = bias * driver_steady_mw() + envelope * envelope * feed_steady_mw(c_p_pf, c_n_pf);
      pae_pct = (pdc_mw > 0.0) ? 100.0 * (10.0 ** (pout_dbm / 10.0) - drive_mw) / pdc_mw : 0.0;
    end
  end

  // comparators
  always @(posedge clk or negedge en) begin
    if (en !== 1'b1) begin
      det_p <= 1'b0;
      det_n <= 1'b0;
    end else begin
      det_p <= (von_p_pct > threshold_pct + offset_p_pct);
      det_n <= (von_n_pct > threshold_pct + offset_n_pct);
    end
  end

  initial begin
    det_p = 1'b0;
    det_n = 1'b0;
  end

endmodule
