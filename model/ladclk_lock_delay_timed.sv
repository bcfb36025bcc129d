`timescale 1ns / 1ps

// timed view of the lock window's delay cell, 1.5 ns as in the logic's own bench,
// in place of the untimed RTL cell. A delay line takes one delayed assignment for
// each edge here.
/* verilator lint_off DECLFILENAME */
module ladclk_lock_delay (
    input  logic a,
    output logic z
);

  initial z = 1'b0;

  always @(posedge a) z <= #1.5 1'b1;
  always @(negedge a) z <= #1.5 1'b0;

endmodule
