// d_cosim wrapper for zvs_search: one input vector, one output vector, so
// that vlnggen's port reordering cannot change the pin order. The d_cosim
// instance lists in[12] first and out[8] first (table in cosim/README.md).
// The readout is tied off here, so the transistor decks keep their vectors.
`timescale 1ns/1ps

module zvs_search_cosim (
    input  logic [12:0] in,   // {clk, en, det_p, det_n, preset, preset_code_p[3:0], preset_code_n[3:0]}
    output logic [8:0]  out   // {done, code_p[3:0], code_n[3:0]}
);
  zvs_search u_search (
      .clk          (in[12]),
      .en           (in[11]),
      .det_p        (in[10]),
      .det_n        (in[9]),
      .preset       (in[8]),
      .preset_code_p(in[7:4]),
      .preset_code_n(in[3:0]),
      .read_strobe  (1'b0),
      .done         (out[8]),
      .code_p       (out[7:4]),
      .code_n       (out[3:0]),
      .read_data    ()
  );
endmodule
