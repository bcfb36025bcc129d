`timescale 1ns / 1ps

// The ports reach d_cosim in an order of their own, so the block is seen as one
// input vector and one output vector, each listed most significant bit first.
module ladclk_ctrl_bringup (
    input  logic [2:0]  inputs,
    output logic [16:0] outputs
);

  logic ckref;
  logic ckfb;
  logic rst_n;

  assign {ckref, ckfb, rst_n} = inputs;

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
  logic        done;

  ladclk_ctrl ctrl (
      .CKREF(ckref), .CKFB(ckfb), .RST_N(rst_n),
      .PSEL(psel), .PENABLE(penable), .PWRITE(pwrite), .PADDR(paddr), .PWDATA(pwdata),
      .PRDATA(prdata), .PREADY(pready), .PSLVERR(pslverr),
      .EN(en), .BAND(band), .ICP(icp), .NDIV(ndiv), .PARK(park), .LOCK(lock));

  assign outputs = {done, en, park, lock, band, icp, ndiv};

  // the C bring-up code is the bus master, called once a CKREF edge
  import "DPI-C" function void ladclk_bus_edge(
      input real time_ns, input int prdata, input int pready, input int pslverr,
      output int select, output int enable, output int write, output int address, output int data,
      output int finished);

  int        select;
  int        enable;
  int        write;
  int        address;
  int        data;
  int        finished;
  logic [1:0] wait_cycles;

  always @(posedge ckref or negedge rst_n)
    if (!rst_n) begin
      wait_cycles <= 2'd0;
      psel        <= 1'b0;
      penable     <= 1'b0;
      pwrite      <= 1'b0;
      paddr       <= 6'h00;
      pwdata      <= 16'h0000;
      done        <= 1'b0;
    end else if (wait_cycles != 2'd3) begin
      // the block releases its own reset two CKREF edges later
      wait_cycles <= wait_cycles + 2'd1;
    end else begin
      ladclk_bus_edge($realtime, int'(prdata), int'(pready), int'(pslverr),
                      select, enable, write, address, data, finished);
      psel    <= select != 0;
      penable <= enable != 0;
      pwrite  <= write != 0;
      paddr   <= address[5:0];
      pwdata  <= data[15:0];
      done    <= finished != 0;
    end

  logic unused;
  assign unused = ^{address[31:6], data[31:16]};

endmodule
