`timescale 1ns / 1ps

module ladclk_ctrl_tb;

  localparam real TREF = 25.0;
  localparam real LOCK_BUDGET = 10000.0;
  localparam real VPARK = 0.47 * 1.8;

  localparam logic [5:0] CTRL   = 6'h00;
  localparam logic [5:0] DIVN   = 6'h04;
  localparam logic [5:0] STATUS = 6'h08;
  localparam logic [5:0] BAND   = 6'h0c;
  localparam logic [5:0] ICP    = 6'h10;
  localparam logic [5:0] COUNT  = 6'h14;

  localparam logic [15:0] CTRL_EN    = 16'h1;
  localparam logic [15:0] CTRL_START = 16'h2;
  localparam logic [15:0] CTRL_AUTO  = 16'h4;
  localparam logic [15:0] CTRL_MAN   = 16'h8;

  localparam int STATE_OFF     = 0;
  localparam int STATE_LOCKED  = 5;
  localparam int STATE_CALFAIL = 6;

  `include "ladclk_trim.svh"

  logic        ckref;
  logic        rst_n;
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [5:0]  paddr;
  logic [15:0] pwdata;
  wire  [15:0] prdata;
  wire         pready;
  wire         pslverr;
  wire         en;
  wire  [2:0]  band;
  wire  [4:0]  icp;
  wire  [4:0]  ndiv;
  wire         park;
  wire         lock;
  wire         ckfb;

  ladclk_ctrl dut (
      .CKREF(ckref), .CKFB(ckfb), .RST_N(rst_n),
      .PSEL(psel), .PENABLE(penable), .PWRITE(pwrite), .PADDR(paddr), .PWDATA(pwdata),
      .PRDATA(prdata), .PREADY(pready), .PSLVERR(pslverr),
      .EN(en), .BAND(band), .ICP(icp), .NDIV(ndiv), .PARK(park), .LOCK(lock));

  ladclk_core_model core (
      .ckref(ckref), .en(en), .band(band), .icp(icp), .ndiv(ndiv), .park(park), .ckfb(ckfb));

  int    failures;
  int    checks;
  string case_name;
  real   release_time;

  function automatic void check(bit condition, string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s (at %0.1f ns)", case_name, message, $realtime);
    end
  endfunction

  // reference, stopped high or low on request
  bit ref_running;
  bit ref_stop_high;

  initial begin
    ckref         = 1'b0;
    ref_running   = 1;
    ref_stop_high = 0;
    forever begin
      ckref = 1'b1;
      #(TREF / 2);
      if (!ref_running && ref_stop_high) wait (ref_running);
      ckref = 1'b0;
      #(TREF / 2);
      if (!ref_running && !ref_stop_high) wait (ref_running);
    end
  end

  // invariants held through every case, counted and reported once a case
  int  lock_while_parked;
  int  ndiv_off_edge;
  int  ndiv_near_copy;
  real last_ref_fall;
  real last_ndiv_change;

  always @(negedge ckref) last_ref_fall = $realtime;

  always @(posedge ckref or negedge ckref or posedge ckfb or negedge ckfb) begin
    #0.1;
    if (lock && (!en || park)) lock_while_parked++;
  end

  always @(ndiv)
    if (rst_n) begin
      if (ckref !== 1'b0 || $realtime != last_ref_fall) ndiv_off_edge++;
      if (lock && $realtime - core.copy_time < 2.0) ndiv_near_copy++;
      last_ndiv_change = $realtime;
    end

  always @(core.copy_time)
    if (rst_n && lock && core.copy_time - last_ndiv_change < 2.0) ndiv_near_copy++;

  task automatic report_invariants();
    check(lock_while_parked == 0, $sformatf("LOCK high while EN low or PARK high, %0d samples", lock_while_parked));
    check(ndiv_off_edge == 0, $sformatf("NDIV moved off a CKREF falling edge %0d times", ndiv_off_edge));
    check(ndiv_near_copy == 0, $sformatf("NDIV moved within 2 ns of the divider's copy in lock %0d times", ndiv_near_copy));
    lock_while_parked = 0;
    ndiv_off_edge     = 0;
    ndiv_near_copy    = 0;
  endtask

  // APB, clocked by CKREF
  task automatic apb_write(input logic [5:0] address, input logic [15:0] data, output bit error);
    @(posedge ckref);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(posedge ckref);
    #1;
    penable = 1'b1;
    @(negedge ckref);
    error = pslverr;
    @(posedge ckref);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [15:0] data, output bit error);
    @(posedge ckref);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge ckref);
    #1;
    penable = 1'b1;
    @(negedge ckref);
    data  = prdata;
    error = pslverr;
    @(posedge ckref);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write_ok(input logic [5:0] address, input logic [15:0] data);
    bit error;
    apb_write(address, data, error);
    check(!error, $sformatf("write of 0x%0h to 0x%02h refused", data, address));
  endtask

  task automatic read(input logic [5:0] address, output logic [15:0] data);
    bit error;
    apb_read(address, data, error);
    check(!error, $sformatf("read of 0x%02h refused", address));
  endtask

  function automatic int state_of(logic [15:0] status);
    return int'(status[10:8]);
  endfunction

  // each case starts from reset with a cold core
  task automatic start_case(input string name, input int ratio);
    case_name = name;
    rst_n     = 1'b0;
    core.set_ring(0.650, 1.10, 1.163, 1.347);
    #200;
    @(negedge ckref);
    rst_n        = 1'b1;
    release_time = $realtime;
    if (ratio != 16) write_ok(DIVN, 16'(ratio));
  endtask

  task automatic finish_case();
    report_invariants();
  endtask

  task automatic wait_lock(input real limit, output bit locked, output real when);
    real start;
    start  = $realtime;
    locked = 0;
    when   = 0.0;
    while ($realtime - start < limit && !locked) begin
      #5;
      if (lock) begin
        locked = 1;
        when   = $realtime;
      end
    end
  endtask

  task automatic wait_state(input int wanted, input real limit, output bit reached);
    logic [15:0] status;
    real start;
    start   = $realtime;
    reached = 0;
    while ($realtime - start < limit && !reached) begin
      #200;
      read(STATUS, status);
      reached = state_of(status) == wanted;
    end
  endtask

  // CKFB frequency over a stretch, in MHz
  task automatic ckfb_mhz(input real span, output real mhz);
    int  edges;
    real first;
    real last;
    edges = 0;
    first = 0.0;
    last  = 0.0;
    fork
      begin : counting
        forever begin
          @(posedge ckfb);
          if (edges == 0) first = $realtime;
          last = $realtime;
          edges++;
        end
      end
      #(span) disable counting;
    join
    mhz = edges > 1 ? 1.0e3 * (edges - 1) / (last - first) : 0.0;
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real exact_count(int code, int ratio);
    return 32.0 * core.park_ghz[code] / (ratio * 0.040);
  endfunction

  // codes whose count can be nearest 32 within one count of quantisation
  function automatic bit plausible_code(int code, int ratio);
    real best;
    best = 1.0e9;
    for (int candidate = 0; candidate < 8; candidate++)
      if (magnitude(exact_count(candidate, ratio) - 32.0) < best) best = magnitude(exact_count(candidate, ratio) - 32.0);
    return magnitude(exact_count(code, ratio) - 32.0) <= best + 1.0;
  endfunction

  task automatic check_locked(input int ratio, input string what);
    logic [15:0] status;
    logic [15:0] value;
    real         mhz;
    read(STATUS, status);
    check(status[0] && state_of(status) == STATE_LOCKED, $sformatf("%s: STATUS 0x%04h, not LOCKED", what, status));
    check(!status[3], $sformatf("%s: CALFAIL set", what));
    check(ndiv == 5'(ratio), $sformatf("%s: NDIV %0d, not %0d", what, ndiv, ratio));
    check(icp == ladclk_trim_icp(5'(ratio), band), $sformatf("%s: ICP %0d, not the table's %0d", what, icp,
                                                              ladclk_trim_icp(5'(ratio), band)));
    read(COUNT, value);
    check(magnitude(real'(value) - exact_count(band, ratio)) <= 1.0,
          $sformatf("%s: COUNT %0d against %0.2f for code %0d", what, value, exact_count(band, ratio), band));
    ckfb_mhz(1000.0, mhz);
    check(magnitude(mhz - 40.0) < 0.05, $sformatf("%s: CKFB at %0.3f MHz in lock", what, mhz));
  endtask

  task automatic lock_from_reset(input int ratio, input string what);
    bit  locked;
    real when;
    wait_lock(2.0 * LOCK_BUDGET, locked, when);
    check(locked, $sformatf("%s: no lock", what));
    if (locked) begin
      check(when - release_time <= LOCK_BUDGET, $sformatf("%s: lock %0.2f us after reset release", what,
                                                          (when - release_time) / 1000.0));
      check(plausible_code(band, ratio), $sformatf("%s: code %0d is not nearest 32", what, band));
      $display("%s: N %0d locked %0.2f us after reset release at code %0d, VCTRL %0.3f V", case_name, ratio,
               (when - release_time) / 1000.0, band, core.vctrl);
    end
  endtask

  // cases

  task automatic case_lock_every_ratio();
    logic [15:0] status;
    for (int ratio = 12; ratio <= 18; ratio++) begin
      start_case($sformatf("lock N %0d", ratio), ratio);
      lock_from_reset(ratio, "from reset");
      #3000;
      check(lock, "lock lost while held");
      check_locked(ratio, "held");
      read(STATUS, status);
      check(!status[1] && !status[2], $sformatf("LOL or REFLOST set in steady lock, STATUS 0x%04h", status));
      finish_case();
    end
  endtask

  task automatic case_relock();
    int ratios[4] = '{12, 18, 15, 16};
    logic [15:0] status;
    bit  locked;
    real when;
    real change;
    start_case("relock", 16);
    lock_from_reset(16, "first lock");
    foreach (ratios[index]) begin
      write_ok(DIVN, 16'(ratios[index]));
      change = $realtime;
      #200;
      check(!lock, $sformatf("LOCK still high 200 ns after N changed to %0d", ratios[index]));
      wait_lock(2.0 * LOCK_BUDGET, locked, when);
      check(locked, $sformatf("no relock at N %0d", ratios[index]));
      if (locked) begin
        check(when - change <= LOCK_BUDGET, $sformatf("relock at N %0d took %0.2f us", ratios[index],
                                                      (when - change) / 1000.0));
        $display("%s: N %0d relocked %0.2f us after the change at code %0d", case_name, ratios[index],
                 (when - change) / 1000.0, band);
        check_locked(ratios[index], $sformatf("after change to N %0d", ratios[index]));
      end
    end
    read(STATUS, status);
    check(!status[1], "LOL set by a change of N");
    finish_case();
  endtask

  task automatic case_reference_stop(input bit high);
    logic [15:0] status;
    bit          locked;
    real         when;
    real         mhz;
    real         parked;
    real         restore;
    start_case(high ? "reference stopped high" : "reference stopped low", 16);
    lock_from_reset(16, "before the stop");
    #1000;
    ref_stop_high = high;
    ref_running   = 0;
    #1000;
    check(park, "PARK not asserted 1 us after the reference stopped");
    check(!lock, "LOCK still high 1 us after the reference stopped");
    check(magnitude(core.vctrl - VPARK) < 0.005, $sformatf("VCTRL at %0.3f V, not parked", core.vctrl));
    parked = 1.0e3 * core.park_ghz[band] / 16.0;
    ckfb_mhz(2000.0, mhz);
    check(magnitude(mhz / parked - 1.0) < 0.01, $sformatf("CKFB at %0.2f MHz while parked, not %0.2f", mhz, parked));
    #2000;
    ref_running = 1;
    restore     = $realtime;
    wait_lock(2.0 * LOCK_BUDGET, locked, when);
    check(locked, "no lock after the reference returned");
    if (locked) begin
      $display("%s: relocked %0.2f us after the reference returned", case_name, (when - restore) / 1000.0);
      check_locked(16, "after the reference returned");
    end
    read(STATUS, status);
    check(status[2], "REFLOST not set");
    write_ok(STATUS, 16'h0006);
    read(STATUS, status);
    check(!status[1] && !status[2], $sformatf("LOL and REFLOST not cleared by writing ones, STATUS 0x%04h", status));
    finish_case();
  endtask

  task automatic expect_calfail(input int code, input int count, input string what);
    logic [15:0] status;
    logic [15:0] value;
    bit          reached;
    wait_state(STATE_CALFAIL, 20000.0, reached);
    check(reached, $sformatf("%s: no CALFAIL", what));
    read(STATUS, status);
    check(status[3] && !status[0], $sformatf("%s: STATUS 0x%04h", what, status));
    check(park && band == 3'(code), $sformatf("%s: PARK %0b and code %0d, not parked at code %0d", what, park, band,
                                              code));
    check(magnitude(core.vctrl - VPARK) < 0.005, $sformatf("%s: VCTRL at %0.3f V, not parked", what, core.vctrl));
    if (count >= 0) begin
      read(COUNT, value);
      check(value == 16'(count), $sformatf("%s: COUNT %0d, not %0d", what, value, count));
    end
  endtask

  // code 7 or code 0 parked so that the search counts `count` at N = 16
  function automatic real slow_band4_ghz(int count);
    return 0.640 * count / 32.0 / 1.1 ** 3;
  endfunction

  function automatic real fast_band4_ghz(int count);
    return 0.640 * count / 32.0 * 1.1 ** 4;
  endfunction

  task automatic case_calibration_limits();
    logic [15:0] value;
    bit          locked;
    real         when;
    int          seen;
    int          above;
    int          below;

    // the bounds are the RTL's own, set from the drawn ring's reach
    above = dut.CALFAIL_ABOVE;
    below = dut.CALFAIL_BELOW;

    // one count beyond either bound is out of reach
    start_case($sformatf("count %0d at code 7", below - 1), 16);
    core.set_ring(slow_band4_ghz(below - 1), 1.10, 0.95 * 32.0 / (below - 1), 1.347);
    expect_calfail(7, below - 1, $sformatf("count %0d at code 7", below - 1));
    check(!lock, "LOCK high in CALFAIL");

    // a good ring and START leave CALFAIL
    core.set_ring(0.650, 1.10, 1.163, 1.347);
    write_ok(CTRL, CTRL_EN | CTRL_AUTO | CTRL_START);
    wait_lock(2.0 * LOCK_BUDGET, locked, when);
    check(locked, "no lock after START from CALFAIL");
    finish_case();

    start_case($sformatf("count %0d at code 0", above + 1), 16);
    core.set_ring(fast_band4_ghz(above + 1), 1.10, 1.163, 0.95 * (above + 1) / 32.0);
    expect_calfail(0, above + 1, $sformatf("count %0d at code 0", above + 1));
    finish_case();

    // counts at the bounds lock where the ring reaches the target
    start_case($sformatf("count %0d at code 7", below), 16);
    core.set_ring(slow_band4_ghz(below), 1.10, 1.05 * 32.0 / below, 1.347);
    lock_from_reset(16, $sformatf("count %0d at code 7", below));
    check(band == 3'd7, $sformatf("code %0d, not 7", band));
    read(COUNT, value);
    check(value == 16'(below), $sformatf("COUNT %0d, not %0d", value, below));
    finish_case();

    start_case($sformatf("count %0d at code 0", above), 16);
    core.set_ring(fast_band4_ghz(above), 1.10, 1.163, 1.05 * above / 32.0);
    lock_from_reset(16, $sformatf("count %0d at code 0", above));
    check(band == 3'd0, $sformatf("code %0d, not 0", band));
    read(COUNT, value);
    check(value == 16'(above), $sformatf("COUNT %0d, not %0d", value, above));
    finish_case();

    // inside the bound but out of the ring's reach: the WAIT_LOCK time-out
    start_case($sformatf("count %0d at code 7 beyond reach", below), 16);
    core.set_ring(slow_band4_ghz(below), 1.10, 0.95 * 32.0 / below, 1.347);
    seen = 0;
    fork
      begin : watch
        forever begin
          @(posedge lock);
          seen++;
        end
      end
      expect_calfail(7, below, $sformatf("time-out at count %0d", below));
    join_any
    disable watch;
    check(seen == 0, "LOCK rose on a ring that cannot reach the target");
    finish_case();
  endtask

  // equal distances from 32 go to the higher code, whichever was measured first
  task automatic case_tie(input int low_code);
    logic [15:0] value;
    start_case($sformatf("tie of codes %0d and %0d", low_code, low_code + 1), 16);
    core.set_ring(0.600 * (34.0 / 30.0) ** (4 - low_code), 34.0 / 30.0, 1.163, 1.347);
    lock_from_reset(16, "tie");
    check(band == 3'(low_code + 1), $sformatf("code %0d, not %0d", band, low_code + 1));
    read(COUNT, value);
    check(value == 16'd34, $sformatf("COUNT %0d, not 34", value));
    finish_case();
  endtask

  // no reference loss or loss of lock with CKFB skewed against CKREF and
  // every synchroniser resolving at random inside its aperture
  task automatic case_aperture();
    real         offsets[5] = '{-0.1, -0.05, 0.0, 0.05, 0.1};
    logic [15:0] status;
    int          drops;
    core.ref_delay = TREF - 0.1;
    core.skew      = 0.1 + offsets[0];
    start_case("aperture sweep", 16);
    lock_from_reset(16, "before the sweep");
    drops = 0;
    foreach (offsets[index]) begin
      core.skew = 0.1 + offsets[index];
      fork
        begin : watch
          forever begin
            @(negedge lock);
            drops++;
          end
        end
        #40000;
      join_any
      disable watch;
    end
    check(drops == 0, $sformatf("LOCK fell %0d times over 200 us", drops));
    read(STATUS, status);
    check(!status[1] && !status[2], $sformatf("LOL or REFLOST set, STATUS 0x%04h", status));
    check(!park, "PARK asserted");
    finish_case();
  endtask

  // a ring that stops 1 to 2% short of the target must never show LOCK
  task automatic case_frequency_offset(input real offset);
    int  seen;
    real target;
    start_case($sformatf("ring %0.1f%% off", 100.0 * offset), 16);
    target = 0.640 * (1.0 + offset);
    if (offset < 0.0) core.set_ring(0.620, 1.10, target / 0.620, 1.347);
    else core.set_ring(0.665, 1.10, 1.163, 0.665 / target);
    seen = 0;
    fork
      begin : watch
        forever begin
          @(posedge lock);
          seen++;
        end
      end
      expect_calfail(4, -1, "WAIT_LOCK time-out");
    join_any
    disable watch;
    check(seen == 0, $sformatf("LOCK rose %0d times", seen));
    finish_case();
  endtask

  task automatic case_disable();
    logic [15:0] status;
    bit          locked;
    real         when;
    real         enable;
    real         mhz;
    int          seen;
    start_case("disable and enable", 16);
    lock_from_reset(16, "before the disable");
    #1000;
    seen = 0;
    fork
      begin : watch
        forever begin
          @(posedge lock);
          seen++;
        end
      end
      begin
        write_ok(CTRL, CTRL_AUTO);
        #100;
        check(!lock && !en, "LOCK or EN still high after the disable");
        read(STATUS, status);
        check(!status[0] && state_of(status) == STATE_OFF, $sformatf("STATUS 0x%04h after the disable", status));
        ckfb_mhz(1000.0, mhz);
        check(mhz == 0.0, "CKFB still running with EN low");
        #1000;
        write_ok(CTRL, CTRL_EN | CTRL_AUTO);
        enable = $realtime;
        #3000;
      end
    join_any
    disable watch;
    check(seen == 0, "LOCK rose between the disable and the end of the new search");
    wait_lock(2.0 * LOCK_BUDGET, locked, when);
    check(locked, "no lock after the enable");
    if (locked) begin
      check(when - enable <= LOCK_BUDGET, $sformatf("lock %0.2f us after the enable", (when - enable) / 1000.0));
      check_locked(16, "after the enable");
    end
    finish_case();
  endtask

  task automatic case_register_errors();
    int          bad[3] = '{11, 19, 31};
    logic [2:0]  locked_code;
    logic [15:0] value;
    bit          error;
    bit          locked;
    real         when;
    start_case("register errors", 16);
    lock_from_reset(16, "before the writes");
    foreach (bad[index]) begin
      apb_write(DIVN, 16'(bad[index]), error);
      check(error, $sformatf("DIVN %0d accepted without PSLVERR", bad[index]));
      read(DIVN, value);
      check(value == 16'd16, $sformatf("DIVN reads %0d after a refused %0d", value, bad[index]));
    end
    #500;
    check(lock && ndiv == 5'd16, "lock or NDIV disturbed by refused writes");
    apb_write(COUNT, 16'd5, error);
    check(error, "write to COUNT accepted");
    locked_code = band;
    apb_write(BAND, 16'(locked_code + 3'd1), error);
    check(error, "write to BAND accepted outside MANUAL");
    check(band == locked_code, "BAND moved by a refused write");
    apb_read(6'h18, value, error);
    check(error, "read of an unmapped address accepted");
    apb_read(6'h06, value, error);
    check(error, "read of an unaligned address accepted");

    // MANUAL: software band and trim, no search
    write_ok(CTRL, CTRL_EN | CTRL_AUTO | CTRL_MAN);
    write_ok(BAND, 16'd4);
    write_ok(ICP, 16'd10);
    write_ok(CTRL, CTRL_EN | CTRL_AUTO | CTRL_MAN | CTRL_START);
    #300;
    check(!lock, "LOCK high after START in MANUAL");
    wait_lock(2.0 * LOCK_BUDGET, locked, when);
    check(locked, "no lock in MANUAL");
    check(band == 3'd4 && icp == 5'd10, $sformatf("MANUAL applies code %0d and ICP %0d, not 4 and 10", band, icp));
    finish_case();
  endtask

  // a step in the ring's frequency drops lock; AUTO_RELOCK searches again
  task automatic case_loss_of_lock(input bit auto_relock);
    logic [15:0] status;
    logic [15:0] first_count;
    bit          locked;
    real         when;
    start_case(auto_relock ? "loss of lock, AUTO_RELOCK" : "loss of lock, no AUTO_RELOCK", 16);
    if (!auto_relock) write_ok(CTRL, CTRL_EN);
    lock_from_reset(16, "before the step");
    read(COUNT, first_count);
    core.set_ring(0.650 * 0.90, 1.10, 1.163, 1.347);
    #300;
    check(!lock, "LOCK still high 300 ns after a 10% step of the ring");
    read(STATUS, status);
    check(status[1], "LOL not set");
    if (auto_relock) check(state_of(status) != STATE_LOCKED, $sformatf("no new search, STATUS 0x%04h", status));
    else check(state_of(status) == STATE_LOCKED, $sformatf("left LOCKED without AUTO_RELOCK, STATUS 0x%04h", status));
    wait_lock(2.0 * LOCK_BUDGET, locked, when);
    check(locked, "no lock after the step");
    read(STATUS, status);
    check(status[1], "LOL not held");
    finish_case();
  endtask

  initial begin
    failures          = 0;
    checks            = 0;
    lock_while_parked = 0;
    ndiv_off_edge     = 0;
    ndiv_near_copy    = 0;
    last_ref_fall     = 0.0;
    last_ndiv_change  = -1.0e9;
    rst_n             = 1'b0;
    psel              = 1'b0;
    penable           = 1'b0;
    pwrite            = 1'b0;
    paddr             = 6'd0;
    pwdata            = 16'd0;

    // the lock window at the delay chain's slow and fast corners
    if ($test$plusargs("window")) begin
      start_case("window", 16);
      lock_from_reset(16, "window");
      finish_case();
      case_frequency_offset(-0.01);
      case_frequency_offset(0.01);
      $display("logic bench: %0d checks, %0d failures", checks, failures);
      $finish;
    end

    if ($test$plusargs("aperture")) begin
      case_aperture();
      $display("logic bench: %0d checks, %0d failures", checks, failures);
      $finish;
    end

    case_lock_every_ratio();
    case_relock();
    case_reference_stop(1);
    case_reference_stop(0);
    case_calibration_limits();
    case_tie(4);
    case_tie(3);
    case_frequency_offset(-0.01);
    case_frequency_offset(-0.02);
    case_frequency_offset(0.01);
    case_frequency_offset(0.02);
    case_disable();
    case_register_errors();
    case_loss_of_lock(1);
    case_loss_of_lock(0);

    $display("logic bench: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  // a hung case ends the run as a failure
  initial begin
    #5ms;
    $display("FAIL bench: simulated time ran out in case %s", case_name);
    $display("logic bench: %0d checks, %0d failures", checks, failures + 1);
    $finish;
  end

endmodule
