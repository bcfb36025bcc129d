`timescale 1ns / 1ps

// flow-only view of rtl/ladclk_lock_delay.sv
// keep here and dont_touch in the flow, because the resizer would otherwise remove the cells as buffers
module ladclk_lock_delay (
    input  logic a,
    output logic z
);

  // three stages, so that the window of twice the delay stays below 8 ns at ss
  logic [1:0] tap;

  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 stage_0 (.A(a), .X(tap[0]));
  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 stage_1 (.A(tap[0]), .X(tap[1]));
  (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 stage_2 (.A(tap[1]), .X(z));

endmodule
