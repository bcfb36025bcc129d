`timescale 1ns / 1ps

module ladclk_search_count (
    input  logic       ckfb,
    input  logic       rst_n,
    input  logic       gate,
    output logic [6:0] count,
    output logic       done
);

  logic gate_last;

  always_ff @(posedge ckfb or negedge rst_n)
    if (!rst_n) begin
      gate_last <= 1'b0;
      count     <= 7'd0;
      done      <= 1'b0;
    end else begin
      gate_last <= gate;
      if (gate && !gate_last) begin
        count <= 7'd1;
        done  <= 1'b0;
      end else if (gate) begin
        if (count != 7'h7f) count <= count + 7'd1;
      end else if (gate_last) begin
        done <= 1'b1;
      end
    end

endmodule
