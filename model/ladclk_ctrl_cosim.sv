`timescale 1ns / 1ps

// the ports of a top module reach d_cosim in an order of their own, so the
// block is seen as one input vector and one output vector, each listed most
// significant bit first.
module ladclk_ctrl_cosim (
    input  logic [7:0]  inputs,
    output logic [15:0] outputs
);

  logic       ckref;
  logic       ckfb;
  logic       rst_n;
  logic [4:0] ratio;

  assign {ckref, ckfb, rst_n, ratio} = inputs;

  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [5:0]  paddr;
  logic [15:0] pwdata;
  logic [15:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        en;
  logic [2:0]  band;
  logic [4:0]  icp;
  logic [4:0]  ndiv;
  logic        park;
  logic        lock;

  ladclk_ctrl ctrl (
      .CKREF(ckref), .CKFB(ckfb), .RST_N(rst_n),
      .PSEL(psel), .PENABLE(penable), .PWRITE(pwrite), .PADDR(paddr), .PWDATA(pwdata),
      .PRDATA(prdata), .PREADY(pready), .PSLVERR(pslverr),
      .EN(en), .BAND(band), .ICP(icp), .NDIV(ndiv), .PARK(park), .LOCK(lock));

  assign outputs = {en, park, lock, band, icp, ndiv};

  // bus master: DIVN, then CTRL with EN, START and AUTO_RELOCK
  localparam int WRITES = 2;

  logic [1:0] index;
  logic [1:0] wait_cycles;

  always_ff @(posedge ckref or negedge rst_n)
    if (!rst_n) begin
      index       <= 2'd0;
      wait_cycles <= 2'd0;
      psel        <= 1'b0;
      penable     <= 1'b0;
      pwrite      <= 1'b0;
      paddr       <= 6'h00;
      pwdata      <= 16'h0000;
    end else if (wait_cycles != 2'd3) begin
      // the block releases its own reset two CKREF edges later
      wait_cycles <= wait_cycles + 2'd1;
    end else if (psel && penable && pready) begin
      psel    <= 1'b0;
      penable <= 1'b0;
      index   <= index + 2'd1;
    end else if (psel) begin
      penable <= 1'b1;
    end else if (int'(index) < WRITES) begin
      psel   <= 1'b1;
      pwrite <= 1'b1;
      paddr  <= index == 2'd0 ? 6'h04 : 6'h00;
      pwdata <= index == 2'd0 ? {11'd0, ratio} : 16'h0007;
    end

  logic unused;
  assign unused = ^{prdata, pslverr};

endmodule
