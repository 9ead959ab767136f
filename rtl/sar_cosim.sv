// Single-vector wrapper of sar_logic for d_cosim.

// The d_cosim shim tests each bit with a plain int shift, so neither vector may grow past
// 32 bits. The first node in the instance's list is the MSB.
module sar_cosim (
  input  logic [2:0]  in,     // {q, rst_n, clk}
  output logic [30:0] out     // {sample, en, dacp[8:0], dacn[8:0], data[9:0], valid}
);

  sar_logic logic_core (
    .clk    (in[0]),
    .rst_n  (in[1]),
    .q      (in[2]),
    .sample (out[30]),
    .en     (out[29]),
    .dacp   (out[28:20]),
    .dacn   (out[19:11]),
    .data   (out[10:1]),
    .valid  (out[0])
  );

endmodule
