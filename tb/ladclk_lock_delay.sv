`timescale 1ns / 1ps

// timed stand-in for the kit delay chain of the lock window, +lock_delay=NS to vary it
module ladclk_lock_delay #(
    parameter real DELAY = 1.5
) (
    input  logic a,
    output logic z
);

  real delay;

  initial begin
    z = 1'b0;
    if (!$value$plusargs("lock_delay=%f", delay)) delay = DELAY;
  end

  always @(a) z <= #(delay) a;

endmodule
