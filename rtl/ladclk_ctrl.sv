`timescale 1ns / 1ps

module ladclk_ctrl #(
    parameter int BIAS_CYCLES    = 20,
    parameter int SETTLE_CYCLES  = 8,
    parameter int COUNT_CYCLES   = 32,
    parameter int TARGET_COUNT   = 32,
    parameter int RESULT_TIMEOUT = 16,
    // least reach from VPARK less one count, code 0 down 1.457 (46.6 counts) and code 7 up 1.161
    // (27.6 counts), written by `python3 -m ladclk.trim` from the block fits at tt, ss, ff
    // on the VCO's extraction named by LADCLK_VCO
    parameter int CALFAIL_ABOVE  = 45,
    parameter int CALFAIL_BELOW  = 29,
    parameter int LOCK_TIMEOUT   = 256
) (
    input  logic        CKREF,
    input  logic        CKFB,
    input  logic        RST_N,

    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [5:0]  PADDR,
    input  logic [15:0] PWDATA,
    output logic [15:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,

    output logic        EN,
    output logic [2:0]  BAND,
    output logic [4:0]  ICP,
    output logic [4:0]  NDIV,
    output logic        PARK,
    output logic        LOCK
);

  `include "ladclk_trim.svh"

  typedef enum logic [2:0] {
    OFF       = 3'd0,
    BIAS      = 3'd1,
    SEARCH    = 3'd2,
    CLOSE     = 3'd3,
    WAIT_LOCK = 3'd4,
    LOCKED    = 3'd5,
    CALFAIL   = 3'd6
  } state_t;

  typedef enum logic [1:0] {
    SETTLE = 2'd0,
    COUNT  = 2'd1,
    RESULT = 2'd2
  } phase_t;

  localparam logic [5:0] ADDR_CTRL   = 6'h00;
  localparam logic [5:0] ADDR_DIVN   = 6'h04;
  localparam logic [5:0] ADDR_STATUS = 6'h08;
  localparam logic [5:0] ADDR_BAND   = 6'h0c;
  localparam logic [5:0] ADDR_ICP    = 6'h10;
  localparam logic [5:0] ADDR_COUNT  = 6'h14;

  // resets, asserted at once and released in step with each clock
  logic rst_ref_n;
  logic rst_fb_n;
  logic rst_lock_n;

  ladclk_reset_sync ref_reset (.clk(CKREF), .arst_n(RST_N), .rst_n(rst_ref_n));
  ladclk_reset_sync fb_reset (.clk(CKFB), .arst_n(RST_N), .rst_n(rst_fb_n));

  // the lock detector loses its clock when EN falls, so it is cleared
  // asynchronously while EN is low or PARK is asserted
  ladclk_reset_sync lock_reset (.clk(CKFB), .arst_n(RST_N & EN & ~PARK), .rst_n(rst_lock_n));

  // CKREF domain state
  state_t      state;
  phase_t      phase;
  logic [8:0]  timer;
  logic [1:0]  step;
  logic [7:0]  measured;
  logic [2:0]  trial;
  logic [2:0]  best_code;
  logic [6:0]  best_count;
  logic [6:0]  best_distance;
  logic        best_valid;
  logic        gate;
  logic        done_low_seen;
  logic        detect_clear;
  logic        park_seq;
  logic        lock_flag;
  logic        lost_last;

  logic        ctrl_en;
  logic        ctrl_auto_relock;
  logic        ctrl_manual;
  logic [4:0]  divn;
  logic [2:0]  band_manual;
  logic [4:0]  icp_manual;
  logic [6:0]  count_reg;
  logic        lol;
  logic        reflost;

  logic [2:0]  ref_binary;
  logic [2:0]  ref_gray;

  // CKFB domain
  logic [2:0]  ref_gray_fb;
  logic        gate_fb;
  logic        clear_fb;
  logic        early_ok;
  logic        late_ok;
  logic        lost;
  logic        lock_fb;
  logic [6:0]  search_count;
  logic        search_done;

  // CKFB to CKREF
  logic        lock_ref;
  logic        lost_ref;
  logic        done_ref;

  // reference edge count, Gray coded for the CKFB domain
  always_ff @(posedge CKREF or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ref_binary <= 3'd0;
      ref_gray   <= 3'd0;
    end else begin
      ref_binary <= ref_binary + 3'd1;
      ref_gray   <= (ref_binary + 3'd1) ^ ((ref_binary + 3'd1) >> 1);
    end

  ladclk_sync #(.WIDTH(3)) gray_sync (.clk(CKFB), .rst_n(rst_fb_n), .d(ref_gray), .q(ref_gray_fb));
  ladclk_sync #(.WIDTH(2)) control_sync (
      .clk(CKFB), .rst_n(rst_fb_n), .d({gate, detect_clear}), .q({gate_fb, clear_fb}));

  ladclk_ref_loss ref_loss (
      .ckfb(CKFB), .rst_n(rst_fb_n), .clear(clear_fb), .ref_gray(ref_gray_fb), .lost(lost));

  ladclk_lock_window lock_window (
      .ckref(CKREF), .ckfb(CKFB), .rst_n(rst_fb_n), .early_ok(early_ok), .late_ok(late_ok));

  ladclk_lock_detect lock_detect (
      .ckfb(CKFB), .rst_n(rst_lock_n), .clear(clear_fb), .ref_gray(ref_gray_fb),
      .early_ok(early_ok), .late_ok(late_ok), .lock(lock_fb));

  ladclk_search_count search_counter (
      .ckfb(CKFB), .rst_n(rst_fb_n), .gate(gate_fb), .count(search_count), .done(search_done));

  ladclk_sync #(.WIDTH(3)) status_sync (
      .clk(CKREF), .rst_n(rst_ref_n), .d({lock_fb, lost, search_done}),
      .q({lock_ref, lost_ref, done_ref}));

  // bus decode
  logic        access;
  logic        write;
  logic        bad_address;
  logic        divn_valid;
  logic        refused;
  logic        write_ok;
  logic [15:0] read_data;

  assign access      = PSEL && PENABLE;
  assign write       = access && PWRITE;
  assign bad_address = PADDR[1:0] != 2'b00 || PADDR > ADDR_COUNT;
  assign divn_valid  = PWDATA >= 16'd12 && PWDATA <= 16'd18;

  always_comb begin
    refused = bad_address;
    if (PWRITE)
      case (PADDR)
        ADDR_DIVN:           refused = !divn_valid;
        ADDR_BAND, ADDR_ICP: refused = !ctrl_manual;
        ADDR_COUNT:          refused = 1'b1;
        default:             ;
      endcase
  end

  assign write_ok = write && !refused;

  always_comb begin
    read_data = 16'd0;
    case (PADDR)
      ADDR_CTRL:   read_data = {12'd0, ctrl_manual, ctrl_auto_relock, 1'b0, ctrl_en};
      ADDR_DIVN:   read_data = {11'd0, divn};
      ADDR_STATUS: read_data = {5'd0, state, 3'd0, state != OFF && state != LOCKED && state != CALFAIL,
                                state == CALFAIL, reflost, lol, lock_flag && lock_ref};
      ADDR_BAND:   read_data = {13'd0, BAND};
      ADDR_ICP:    read_data = {11'd0, ICP};
      ADDR_COUNT:  read_data = {9'd0, count_reg};
      default:     ;
    endcase
  end

  assign PRDATA  = PSEL && !PWRITE && !bad_address ? read_data : 16'd0;
  assign PREADY  = 1'b1;
  assign PSLVERR = access && refused;

  // register writes
  logic start;
  logic ratio_change;
  logic lock_dropped;
  logic lost_returned;

  assign start         = write_ok && PADDR == ADDR_CTRL && PWDATA[1];
  assign ratio_change  = write_ok && PADDR == ADDR_DIVN && PWDATA[4:0] != divn;
  assign lock_dropped  = state == LOCKED && lock_flag && !lock_ref;
  assign lost_returned = lost_ref && !lost_last;

  always_ff @(posedge CKREF or negedge rst_ref_n)
    if (!rst_ref_n) begin
      ctrl_en          <= 1'b1;
      ctrl_auto_relock <= 1'b1;
      ctrl_manual      <= 1'b0;
      divn             <= 5'd16;
      band_manual      <= 3'd4;
      icp_manual       <= 5'd16;
      lol              <= 1'b0;
      reflost          <= 1'b0;
      lost_last        <= 1'b0;
    end else begin
      lost_last <= lost_ref;
      if (write_ok)
        case (PADDR)
          ADDR_CTRL: begin
            ctrl_en          <= PWDATA[0];
            ctrl_auto_relock <= PWDATA[2];
            ctrl_manual      <= PWDATA[3];
          end
          ADDR_DIVN: divn        <= PWDATA[4:0];
          ADDR_BAND: band_manual <= PWDATA[2:0];
          ADDR_ICP:  icp_manual  <= PWDATA[4:0];
          default:   ;
        endcase

      // sticky flags, write one to clear
      if (lock_dropped) lol <= 1'b1;
      else if (write_ok && PADDR == ADDR_STATUS && PWDATA[1]) lol <= 1'b0;
      if (lost_returned) reflost <= 1'b1;
      else if (write_ok && PADDR == ADDR_STATUS && PWDATA[2]) reflost <= 1'b0;
    end

  // band search arithmetic
  logic [6:0] result;
  logic       result_ready;
  logic [6:0] distance;
  logic       better;
  logic       faster;
  logic [3:0] next_trial;
  logic       search_end;
  logic [2:0] final_code;
  logic [6:0] final_count;
  logic       out_of_reach;

  // a dead or very slow CKFB gives no result in time, which reads as a count of 0
  assign result_ready = phase == RESULT && (done_ref && done_low_seen || timer == 9'(RESULT_TIMEOUT - 1));
  assign result       = done_ref && done_low_seen ? search_count : 7'd0;
  assign faster       = result > 7'(TARGET_COUNT);
  assign distance     = faster ? result - 7'(TARGET_COUNT) : 7'(TARGET_COUNT) - result;
  assign better       = !best_valid || distance < best_distance
                     || (distance == best_distance && trial > best_code);

  always_comb
    if (step == 2'd0) next_trial = faster ? 4'd2 : 4'd6;
    else next_trial = faster ? {1'b0, trial} - 4'd1 : {1'b0, trial} + 4'd1;

  // the neighbour step runs only where the binary steps left that code unmeasured
  assign search_end = result_ready && (step == 2'd3
                   || (step == 2'd2 && (next_trial[3] || measured[next_trial[2:0]])));

  assign final_code   = better ? trial : best_code;
  assign final_count  = better ? result : best_count;
  assign out_of_reach = (final_code == 3'd0 && final_count > 7'(CALFAIL_ABOVE))
                     || (final_code == 3'd7 && final_count < 7'(CALFAIL_BELOW));

  // sequencer
  state_t state_next;
  logic   search_entry;

  always_comb begin
    state_next = state;
    if (!ctrl_en) state_next = OFF;
    else
      case (state)
        OFF:     state_next = BIAS;
        BIAS:    if (timer == 9'(BIAS_CYCLES - 1)) state_next = SEARCH;
        CALFAIL: if (start) state_next = SEARCH;
        default:
          if (start || ratio_change || lost_returned) state_next = SEARCH;
          else
            case (state)
              SEARCH:
                if (ctrl_manual) begin
                  if (phase == SETTLE && timer == 9'(SETTLE_CYCLES - 1)) state_next = CLOSE;
                end else if (search_end) begin
                  if (out_of_reach) state_next = CALFAIL;
                  else state_next = CLOSE;
                end
              CLOSE:     state_next = WAIT_LOCK;
              WAIT_LOCK:
                if (lock_ref) state_next = LOCKED;
                else if (timer == 9'(LOCK_TIMEOUT - 1)) state_next = CALFAIL;
              LOCKED:    if (lock_dropped && ctrl_auto_relock) state_next = SEARCH;
              default:   ;
            endcase
      endcase
  end

  assign search_entry = state_next == SEARCH
                     && (state != SEARCH || start || ratio_change || lost_returned);

  always_ff @(posedge CKREF or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state         <= OFF;
      phase         <= SETTLE;
      timer         <= 9'd0;
      step          <= 2'd0;
      measured      <= 8'd0;
      trial         <= 3'd4;
      best_code     <= 3'd4;
      best_count    <= 7'd0;
      best_distance <= 7'd0;
      best_valid    <= 1'b0;
      gate          <= 1'b0;
      done_low_seen <= 1'b0;
      detect_clear  <= 1'b0;
      park_seq      <= 1'b0;
      lock_flag     <= 1'b0;
      count_reg     <= 7'd0;
      EN            <= 1'b0;
      BAND          <= 3'd4;
      ICP           <= 5'd16;
    end else begin
      state     <= state_next;
      EN        <= state_next != OFF;
      park_seq  <= state_next == BIAS || state_next == SEARCH || state_next == CLOSE
                || state_next == CALFAIL;
      lock_flag <= state_next == LOCKED && lock_ref;
      timer     <= state_next == state ? timer + 9'd1 : 9'd0;

      if (ctrl_manual && write_ok && PADDR == ADDR_BAND) BAND <= PWDATA[2:0];
      if (ctrl_manual && write_ok && PADDR == ADDR_ICP) ICP <= PWDATA[4:0];

      // search steps: park settling, gated count, result
      if (search_entry) begin
        phase        <= SETTLE;
        timer        <= 9'd0;
        step         <= 2'd0;
        measured     <= 8'd0;
        trial        <= 3'd4;
        best_valid   <= 1'b0;
        gate         <= 1'b0;
        detect_clear <= 1'b1;
        if (!ctrl_manual) BAND <= 3'd4;
      end else if (state_next == SEARCH) begin
        case (phase)
          SETTLE:
            if (timer == 9'(SETTLE_CYCLES - 1)) begin
              phase         <= COUNT;
              timer         <= 9'd0;
              gate          <= 1'b1;
              done_low_seen <= 1'b0;
              detect_clear  <= 1'b0;
            end
          COUNT: begin
            if (!done_ref) done_low_seen <= 1'b1;
            if (timer == 9'(COUNT_CYCLES - 1)) begin
              phase <= RESULT;
              timer <= 9'd0;
              gate  <= 1'b0;
            end
          end
          default:
            if (result_ready) begin
              measured[trial] <= 1'b1;
              if (better) begin
                best_code     <= trial;
                best_count    <= result;
                best_distance <= distance;
                best_valid    <= 1'b1;
              end
              phase <= SETTLE;
              timer <= 9'd0;
              step  <= step + 2'd1;
              trial <= next_trial[2:0];
              BAND  <= next_trial[2:0];
            end
        endcase
      end else begin
        gate         <= 1'b0;
        detect_clear <= 1'b0;
      end

      // the chosen code stays applied in CLOSE and in CALFAIL
      if (state == SEARCH && (state_next == CLOSE || state_next == CALFAIL)) begin
        if (ctrl_manual) begin
          BAND <= band_manual;
        end else begin
          best_code  <= final_code;
          best_count <= final_count;
          BAND       <= final_code;
          count_reg  <= final_count;
        end
      end

      if (state == CLOSE) ICP <= ctrl_manual ? icp_manual : ladclk_trim_icp(divn, BAND);
    end

  // ratio launched half a cycle away from the divider's load
  always_ff @(negedge CKREF or negedge rst_ref_n)
    if (!rst_ref_n) NDIV <= 5'd16;
    else NDIV <= divn;

  // both outputs take a CKFB-domain term directly, because the CKREF domain
  // stops with its clock when the reference is lost
  assign PARK = park_seq || lost;
  assign LOCK = lock_flag && lock_fb;

endmodule
