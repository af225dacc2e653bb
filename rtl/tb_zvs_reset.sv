// Reset test of zvs_search in Icarus: unknown inputs, then en low
`timescale 1ps/1ps

module tb_zvs_reset;
  localparam int TCK = 6557;

  logic       clk, en, det_p, det_n, preset, read_strobe;
  logic [3:0] preset_code_p, preset_code_n;
  wire  [3:0] code_p, code_n;
  wire        done, read_data;

  zvs_search dut (.*);

  logic [9:0] unknown = '0;

  task automatic count_unknown();
    logic [9:0] bits;
    bits = {code_p, code_n, done, read_data};
    for (int i = 0; i < 10; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  initial begin
    {clk, en, det_p, det_n, preset, read_strobe, preset_code_p, preset_code_n} = 'x;
    #(5 * TCK);

    // Preset is a mode pin whose codes pass straight to the banks, also in
    // reset, so it is held at its inactive level. Every other input stays
    // unknown.
    en = 1'b0;
    preset = 1'b0;
    #(TCK);
    count_unknown();

    // clock with unknown DET and read strobe while en is low
    repeat (4) begin
      clk = 1'b0;
      #(TCK / 2) clk = 1'b1;
      #(TCK / 2);
      count_unknown();
    end

    $display("after reset: code_p %b, code_n %b, done %b, read_data %b", code_p, code_n, done, read_data);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule
