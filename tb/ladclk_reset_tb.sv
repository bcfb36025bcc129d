`timescale 1ns / 1ps

module ladclk_reset_tb;

  localparam int OUTPUTS = 9;

  logic        ckref;
  logic        ckfb;
  logic        rst_n;
  logic        ckfb_running;
  logic        psel;
  logic [5:0]  paddr;
  wire  [15:0] prdata;
  wire         pready;
  wire         pslverr;
  wire         en;
  wire  [2:0]  band;
  wire  [4:0]  icp;
  wire  [4:0]  ndiv;
  wire         park;
  wire         lock;

  ladclk_ctrl dut (
      .CKREF(ckref), .CKFB(ckfb), .RST_N(rst_n),
      .PSEL(psel), .PENABLE(psel), .PWRITE(1'b0), .PADDR(paddr), .PWDATA(16'd0),
      .PRDATA(prdata), .PREADY(pready), .PSLVERR(pslverr),
      .EN(en), .BAND(band), .ICP(icp), .NDIV(ndiv), .PARK(park), .LOCK(lock));

  // clocks unrelated in phase and frequency
  initial begin
    ckref = 1'b0;
    forever #12.5 ckref = ~ckref;
  end

  initial begin
    ckfb = 1'b0;
    #3.7;
    forever begin
      #16.3;
      if (ckfb_running) ckfb = ~ckfb;
    end
  end

  // every register is read in turn, so PRDATA shows each of them
  initial begin
    psel  = 1'b0;
    paddr = 6'd0;
    forever begin
      @(posedge ckref);
      #1;
      psel  = 1'b1;
      paddr = paddr == 6'h14 ? 6'h00 : paddr + 6'h04;
    end
  end

  bit unknown[OUTPUTS];

  function automatic void sample();
    bit known[OUTPUTS];
    known[0] = !$isunknown(prdata);
    known[1] = !$isunknown(pready);
    known[2] = !$isunknown(pslverr);
    known[3] = !$isunknown(en);
    known[4] = !$isunknown(band);
    known[5] = !$isunknown(icp);
    known[6] = !$isunknown(ndiv);
    known[7] = !$isunknown(park);
    known[8] = !$isunknown(lock);
    for (int index = 0; index < OUTPUTS; index++) if (!known[index]) unknown[index] = 1;
  endfunction

  const string names[OUTPUTS] = '{"PRDATA", "PREADY", "PSLVERR", "EN", "BAND", "ICP", "NDIV", "PARK", "LOCK"};

  initial begin
    int count;
    rst_n        = 1'b0;
    ckfb_running = 0;
    #100;
    rst_n = 1'b1;

    // a few reference cycles with the ring still, as before EN, then with CKFB running
    repeat (4) @(posedge ckref);
    repeat (20) begin
      @(negedge ckref);
      sample();
    end
    ckfb_running = 1;
    repeat (4) @(posedge ckref);
    repeat (40) begin
      @(negedge ckref);
      sample();
    end

    count = 0;
    for (int index = 0; index < OUTPUTS; index++)
      if (unknown[index]) begin
        count++;
        $display("FAIL reset: %s unknown after reset release", names[index]);
      end
    $display("reset test: %0d outputs unknown", count);
    $finish;
  end

endmodule
