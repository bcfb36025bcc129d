`timescale 1ns / 1ps

// times are in ns and frequencies in GHz, so ring cycles are their product
module ladclk_core_model #(
    parameter real VDD         = 1.8,
    parameter real R_FILTER    = 8.0e3,
    parameter real C1          = 42.0e-12,
    parameter real C2          = 1.76e-12,
    parameter real WINDOW      = 0.40,
    parameter real RESET_DELAY = 0.215,
    parameter real BIAS_DELAY  = 300.0,
    parameter real TICK        = 0.5,
    parameter real BIAS_BAND4  = 47.0e-6,
    parameter real PARK_BAND4  = 0.650
) (
    input  logic       ckref,
    input  logic       en,
    input  logic [2:0] band,
    input  logic [4:0] icp,
    input  logic [4:0] ndiv,
    input  logic       park,
    output logic       ckfb
);

  localparam real VPARK = 0.47 * VDD;

  // ring: frequency at VPARK for each code, and reach from VPARK to the window ends
  real park_ghz[8];
  real reach_up;
  real reach_down;

  real vctrl;
  real vc1;
  real phase;
  real last_time;
  bit  up;
  bit  dn;
  bit  ring_on;

  int  count_ratio;
  int  copied_ratio;
  bit  copied;
  real copy_time;

  // the detector sees the reference late by ref_delay and CKFB leaves late by
  // skew, both in ns, so that a bench can set CKFB against CKREF in lock
  real  ref_delay;
  real  skew;
  logic ref_seen;
  logic divided;

  initial begin
    ref_delay = 0.0;
    skew      = 0.0;
  end

  always @(ckref) ref_seen <= #(ref_delay) ckref;
  always @(divided) ckfb <= #(skew) divided;

  initial begin
    set_ring(0.650, 1.10, 1.163, 1.347);
    vctrl        = 0.0;
    vc1          = 0.0;
    phase        = 0.0;
    last_time    = 0.0;
    up           = 0;
    dn           = 0;
    ring_on      = 0;
    divided      = 1'b0;
    count_ratio  = 16;
    copied_ratio = 16;
    copied       = 0;
    copy_time    = -1.0e9;
  end

  // code 4 frequency at VPARK, band step, and the reach of every code
  function automatic void set_ring(real band4_ghz, real step, real up_ratio, real down_ratio);
    for (int code = 0; code < 8; code++) park_ghz[code] = band4_ghz * step ** (code - 4);
    reach_up   = up_ratio;
    reach_down = down_ratio;
  endfunction

  function automatic real ring_ghz(real volts, int code);
    real offset;
    offset = (volts - VPARK) / WINDOW;
    if (offset > 1.0) offset = 1.0;
    if (offset < -1.0) offset = -1.0;
    if (offset >= 0.0) return park_ghz[code] * (1.0 + (reach_up - 1.0) * offset);
    return park_ghz[code] * (1.0 + (1.0 - 1.0 / reach_down) * offset);
  endfunction

  function automatic real pump_amps();
    real bias;
    bias = BIAS_BAND4 * park_ghz[band] / PARK_BAND4;
    return (real'(icp) + 1.0) / 16.0 * bias;
  endfunction

  // filter and ring phase brought up to the present time
  task automatic advance();
    real dt;
    real tau;
    real current;
    real total;
    real diff;
    real settled;
    real previous;
    dt = $realtime - last_time;
    if (dt <= 0.0) return;
    previous = vctrl;
    if (!en) begin
      vctrl = 0.0;
      vc1   = 0.0;
    end else if (park) begin
      vctrl = VPARK;
      vc1   = VPARK + (vc1 - VPARK) * $exp(-dt * 1.0e-9 / (R_FILTER * C1));
    end else begin
      current = 0.0;
      if (up && !dn) current = pump_amps();
      if (dn && !up) current = -pump_amps();
      tau     = R_FILTER * C1 * C2 / (C1 + C2);
      total   = (C1 * vc1 + C2 * vctrl + current * dt * 1.0e-9) / (C1 + C2);
      settled = current * R_FILTER * C1 / (C1 + C2);
      diff    = settled + (vctrl - vc1 - settled) * $exp(-dt * 1.0e-9 / tau);
      vctrl   = total + diff * C1 / (C1 + C2);
      vc1     = total - diff * C2 / (C1 + C2);
      if (vctrl > VDD) vctrl = VDD;
      if (vctrl < 0.0) vctrl = 0.0;
    end
    if (ring_on) phase += 0.5 * (ring_ghz(previous, band) + ring_ghz(vctrl, band)) * dt;
    last_time = $realtime;
  endtask

  // tri-state detector, reset by the AND of its outputs
  always @(posedge ref_seen) begin
    advance();
    up = 1;
  end

  always @(posedge divided) begin
    advance();
    dn = 1;
  end

  always @(posedge up or posedge dn)
    if (up && dn) begin
      #(RESET_DELAY);
      advance();
      up = 0;
      dn = 0;
    end

  // bias start-up after EN, ring stopped while EN is low
  always @(posedge en) begin
    advance();
    #(BIAS_DELAY);
    advance();
    if (en) ring_on = 1;
  end

  always @(negedge en) begin
    advance();
    ring_on = 0;
  end

  // divider: falls at half the count, copies NDIV at two thirds, loads it at the end
  always begin
    real threshold;
    real remaining;
    if (!ring_on) begin
      divided = 1'b0;
      wait (ring_on);
      advance();
      phase  = 0.0;
      copied = 0;
    end
    advance();
    if (divided) threshold = real'(count_ratio / 2);
    else if (!copied) threshold = count_ratio * 2.0 / 3.0;
    else threshold = count_ratio;
    remaining = (threshold - phase) / ring_ghz(vctrl, band);
    if (remaining < TICK) begin
      // under a picosecond the edge is taken now, because a zero delay would never move
      if (remaining >= 0.001) #(remaining);
      advance();
      if (ring_on && phase >= threshold - 0.002) begin
        if (divided) begin
          divided = 1'b0;
        end else if (!copied) begin
          copied       = 1;
          copied_ratio = ndiv;
          copy_time    = $realtime;
        end else begin
          phase      -= count_ratio;
          count_ratio = copied_ratio;
          copied      = 0;
          divided     = 1'b1;
        end
      end
    end else begin
      #(TICK);
    end
  end

endmodule
