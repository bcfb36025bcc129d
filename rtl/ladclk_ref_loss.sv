`timescale 1ns / 1ps

module ladclk_ref_loss #(
    parameter int STALL_CYCLES = 8
) (
    input  logic       ckfb,
    input  logic       rst_n,
    input  logic       clear,
    input  logic [2:0] ref_gray,
    output logic       lost
);

  logic [2:0] gray_last;
  logic [3:0] stall;

  always_ff @(posedge ckfb or negedge rst_n)
    if (!rst_n) begin
      gray_last <= 3'd0;
      stall     <= 4'd0;
      lost      <= 1'b0;
    end else if (clear) begin
      gray_last <= ref_gray;
      stall     <= 4'd0;
      lost      <= 1'b0;
    end else if (ref_gray != gray_last) begin
      gray_last <= ref_gray;
      stall     <= 4'd0;
    end else if (stall == 4'(STALL_CYCLES - 1)) begin
      lost <= 1'b1;
    end else begin
      stall <= stall + 4'd1;
    end

endmodule
