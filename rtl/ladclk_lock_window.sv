`timescale 1ns / 1ps

module ladclk_lock_window (
    input  logic ckref,
    input  logic ckfb,
    input  logic rst_n,
    output logic early_ok,
    output logic late_ok
);

  logic ref_late;
  logic fb_late;
  logic ref_late_seen;
  logic ref_seen;

  ladclk_lock_delay ref_delay (.a(ckref), .z(ref_late));
  ladclk_lock_delay fb_delay (.a(ckfb), .z(fb_late));

  // delayed reference still low at CKFB
  always_ff @(posedge ckfb or negedge rst_n)
    if (!rst_n) ref_late_seen <= 1'b1;
    else ref_late_seen <= ref_late;

  // reference already high at delayed CKFB
  always_ff @(posedge fb_late or negedge rst_n)
    if (!rst_n) ref_seen <= 1'b0;
    else ref_seen <= ckref;

  // both samples may be metastable off lock
  ladclk_sync #(.WIDTH(2), .INIT(2'b00)) resync (
      .clk  (ckfb),
      .rst_n(rst_n),
      .d    ({~ref_late_seen, ref_seen}),
      .q    ({early_ok, late_ok})
  );

endmodule
