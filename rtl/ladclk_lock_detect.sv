`timescale 1ns / 1ps

module ladclk_lock_detect #(
    parameter int WINDOW_CYCLES = 32,
    parameter int EDGES_MIN = 31,
    parameter int EDGES_MAX = 33
) (
    input  logic       ckfb,
    input  logic       rst_n,
    input  logic       clear,
    input  logic [2:0] ref_gray,
    input  logic       early_ok,
    input  logic       late_ok,
    output logic       lock
);

  logic       primed;
  logic [2:0] count_last;
  logic [4:0] cycle;
  logic [5:0] edges;
  logic [2:0] count_now;
  logic [2:0] delta;
  logic [5:0] edges_total;

  function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
    gray_to_binary = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
  endfunction

  assign count_now   = gray_to_binary(ref_gray);
  assign delta       = count_now - count_last;
  assign edges_total = edges + {3'd0, delta};

  always_ff @(posedge ckfb or negedge rst_n)
    if (!rst_n) begin
      primed     <= 1'b0;
      count_last <= 3'd0;
      cycle      <= 5'd0;
      edges      <= 6'd0;
      lock       <= 1'b0;
    end else begin
      count_last <= count_now;

      // first cycle after reset or clear only takes the count
      if (clear || !primed) begin
        primed <= !clear;
        cycle  <= 5'd0;
        edges  <= 6'd0;
        lock   <= 1'b0;
      end else if (!(early_ok && late_ok)) begin
        cycle <= 5'd0;
        edges <= 6'd0;
        lock  <= 1'b0;
      end else if (cycle == 5'(WINDOW_CYCLES - 1)) begin
        cycle <= 5'd0;
        edges <= 6'd0;
        lock  <= edges_total >= 6'(EDGES_MIN) && edges_total <= 6'(EDGES_MAX);
      end else begin
        cycle <= cycle + 5'd1;
        edges <= edges_total;
      end
    end

endmodule
