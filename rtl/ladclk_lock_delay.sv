`timescale 1ns / 1ps

// in silicon a chain of three sky130_fd_sc_hd__dlygate4sd3_1 (about 1.5 ns at
// tt) placed and kept by the flow; benches compile a timed model in its place,
// so the RTL view is a wire that every tool takes
module ladclk_lock_delay (
    input  logic a,
    output logic z
);

  assign z = a;

endmodule
