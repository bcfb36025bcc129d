`timescale 1ns / 1ps

// first flop resolves at random when its input moves within the aperture
// around the clock edge; replaces rtl/ladclk_sync.sv in the aperture run only
module ladclk_sync #(
    parameter int WIDTH = 1,
    parameter logic [WIDTH-1:0] INIT = '0,
    parameter real APERTURE = 0.1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] held;
  logic [WIDTH-1:0] last_d;
  real              moved[WIDTH];
  real              edge_time;
  int               seed;

  initial begin
    seed = 7;
    for (int bit_index = 0; bit_index < WIDTH; bit_index++) moved[bit_index] = -1.0e9;
  end

  always @(d) begin
    for (int bit_index = 0; bit_index < WIDTH; bit_index++)
      if (d[bit_index] !== last_d[bit_index]) moved[bit_index] = $realtime;
    last_d = d;
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta = INIT;
      q    <= INIT;
      held = d;
    end else begin
      q         <= meta;
      edge_time = $realtime;
      held      = d;

      // decide once the aperture has closed on both sides of the edge
      #(APERTURE / 2);
      for (int bit_index = 0; bit_index < WIDTH; bit_index++)
        if (moved[bit_index] >= edge_time - APERTURE / 2 && moved[bit_index] <= edge_time + APERTURE / 2)
          meta[bit_index] = $random(seed) & 1 ? d[bit_index] : ~d[bit_index];
        else meta[bit_index] = held[bit_index];
    end

endmodule
