`timescale 1ns/1ps
// Successive search of the two drain shunt-bank codes from the ZVS detectors.
// The logic leaves reset on the first CAL_CLK rise after en, waits three
// cycles for the bias, then tries each bit from the MSB down on both sides in
// step, two cycles a bit, and clears a bit when that side's det reads high.
// done rises at the twelfth edge. With preset high the stored codes pass
// straight to the outputs, also in reset, and the search is skipped. For
// production test a read strobe loads {done, code_p, code_n} into a shift
// register that shifts out MSB first on read_data, one bit a clk rise.

module zvs_search (
    input  logic       clk,
    input  logic       en,
    input  logic       det_p,
    input  logic       det_n,
    input  logic       preset,
    input  logic [3:0] preset_code_p,
    input  logic [3:0] preset_code_n,
    input  logic       read_strobe,
    output logic [3:0] code_p,
    output logic [3:0] code_n,
    output logic       done,
    output logic       read_data
);

  // reset release
  // This single flop can go metastable when en rises close to a clk edge. It
  // is accepted because a late resolution only shifts the search by a cycle.
  logic run;

  always_ff @(posedge clk or negedge en) begin
    if (!en) run <= 1'b0;
    else     run <= 1'b1;
  end

  logic [3:0] cnt;
  logic [3:0] trial;
  logic [3:0] sar_p, sar_n;
  logic       done_q;

  // read edges 6, 8, 10 and 12
  logic rd;
  assign rd = (cnt[3] | cnt[2]) & ~cnt[0];

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      cnt    <= 4'd0;
      trial  <= 4'b1000;
      sar_p  <= 4'b1000;
      sar_n  <= 4'b1000;
      done_q <= 1'b0;
    end else if (!done_q) begin
      if (preset) begin
        sar_p  <= preset_code_p;
        sar_n  <= preset_code_n;
        done_q <= 1'b1;
      end else begin
        cnt <= cnt + 4'd1;
        if (rd) begin
          sar_p  <= (det_p ? (sar_p & ~trial) : sar_p) | (trial >> 1);
          sar_n  <= (det_n ? (sar_n & ~trial) : sar_n) | (trial >> 1);
          trial  <= trial >> 1;
          done_q <= trial[0];
        end
      end
    end
  end

  assign code_p = preset ? preset_code_p : sar_p;
  assign code_n = preset ? preset_code_n : sar_n;
  assign done   = done_q | (preset & run);

  // readout
  // The register is cleared with the search, so a read with en low returns
  // zeros. It takes the outputs as the banks see them, preset included.
  logic [8:0] read_shift;

  always_ff @(posedge clk or negedge run) begin
    if (!run)             read_shift <= 9'd0;
    else if (read_strobe) read_shift <= {done, code_p, code_n};
    else                  read_shift <= {read_shift[7:0], 1'b0};
  end

  assign read_data = read_shift[8];

endmodule
