// 60 MHz bench clock whose edges are placed from their index, so every conversion lasts 200 ns.

`timescale 1ps / 1fs

module bench_clock #(
  parameter real START_PS = 20000.0    // first rising edge
) (
  output logic clk = 1'b0             // no event at time 0
);

  localparam real HALF_PERIOD_PS = 200000.0 / 24.0;

  initial begin
    longint edge_index;
    #(START_PS);
    edge_index = 0;
    forever begin
      clk = ~clk;
      edge_index++;
      #(START_PS + edge_index * HALF_PERIOD_PS - $realtime);
    end
  end

endmodule
