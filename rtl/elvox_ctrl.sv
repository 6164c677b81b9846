`timescale 1ns / 1ps

module elvox_gray_count (
  input  logic       CK,
  input  logic       RSTB,
  input  logic       REF_CK,
  output logic [2:0] DELTA
);

  logic [5:0] count, next_count, gray, first, second, seen, second_binary;

  assign next_count = count + 6'd1;

  // count falling edges, because in lock the rising edges of FB_CK and Q4 land on REF_CK's
  always_ff @(negedge CK or negedge RSTB)
    if (!RSTB) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= next_count;
      gray <= next_count ^ (next_count >> 1);
    end

  always_ff @(posedge REF_CK or negedge RSTB)
    if (!RSTB) begin
      first <= '0;
      second <= '0;
      seen <= '0;
    end else begin
      first <= gray;
      second <= first;
      seen <= second_binary;
    end

  assign second_binary = {second[5], ^second[5:4], ^second[5:3], ^second[5:2], ^second[5:1],
                          ^second[5:0]};

  assign DELTA = 3'(second_binary - seen);

endmodule


module elvox_ctrl (
  input  logic       REF_CK,
  input  logic       RSTB,
  input  logic       FB_CK,
  input  logic       Q4,
  input  logic       ROT,
  input  logic       COMP,
  input  logic [4:0] ADDR,
  input  logic [7:0] WDATA,
  input  logic       WE,
  output logic [7:0] RDATA,
  output logic [3:0] BAND,
  output logic [2:0] ICP,
  output logic       HOLD,
  output logic [1:0] HOLD_SEL,
  output logic       RING_EN,
  output logic       DIV_RSTB,
  output logic [3:0] MSEL,
  output logic [7:0] DAC,
  output logic       MON_EN,
  output logic       LOCK,
  output logic       BAND_FAIL,
  output logic       GAIN_FAIL,
  output logic       ROT_FAIL,
  output logic       LOSS
);

  // sequencer states
  localparam logic [3:0] IDLE         = 4'd0;
  localparam logic [3:0] BIAS         = 4'd1;
  localparam logic [3:0] RING_START   = 4'd2;
  localparam logic [3:0] RING_DIVIDER = 4'd3;
  localparam logic [3:0] RING_CHECK   = 4'd4;
  localparam logic [3:0] RING_OFF     = 4'd5;
  localparam logic [3:0] SEARCH       = 4'd6;
  localparam logic [3:0] FINAL        = 4'd7;
  localparam logic [3:0] CALIBRATE    = 4'd8;
  localparam logic [3:0] GAIN         = 4'd9;
  localparam logic [3:0] CLOSE        = 4'd10;
  localparam logic [3:0] LOCKED       = 4'd11;
  localparam logic [3:0] LOST         = 4'd12;
  localparam logic [3:0] FAILED       = 4'd13;
  localparam logic [3:0] RING_TUNE    = 4'd14;

  // waits and windows in reference cycles
  // bias_ref takes up to 20 us to start at ss, 1.14 V and -40 C, and VCTRL up to 6.3 us to
  // settle through C1 after a hold-level change, so both waits are longer than they look
  localparam int BIAS_CYCLES       = 2560;
  localparam int RING_CYCLES       = 40;
  localparam int DIVIDER_CYCLES    = 8;
  localparam int RING_WINDOW       = 64;
  localparam int RING_OFF_CYCLES   = 16;
  localparam int RING_TRIES        = 3;
  localparam int BAND_SETTLE       = 16;
  localparam int SEARCH_WINDOW     = 128;
  localparam int FINAL_WINDOW      = 1024;
  localparam int CAL_SETTLE        = 1024;
  localparam int CAL_WINDOW        = 8192;
  localparam int LOCK_WINDOW       = 64;
  localparam int LOCK_WINDOWS      = 4;
  localparam int LOCK_TIMEOUT      = 128;
  localparam int MONITOR_SETTLE    = 32;
  localparam int MONITOR_BIT_WAIT  = 6;

  // Q4 counts for 4.0 GHz, and the ring check's mode limits (3.0 and 5.0 GHz)
  localparam logic [15:0] SEARCH_TARGET = 16'd256;
  localparam logic [15:0] FINAL_TARGET  = 16'd2048;
  localparam logic [15:0] RING_LOW      = 16'd96;
  localparam logic [15:0] RING_HIGH     = 16'd160;

  // Codes 15 and 0 lie about 20 counts apart in a window (640 MHz at VMID), and the ring must gain
  // half of that at code 0. A first divider that runs free ignores BAND, and its 127 to 147
  // counts would pass the mode limits alone.
  localparam logic [15:0] RING_STEP     = 16'd10;

  // monitor selections
  localparam logic [3:0] SELECT_ZERO   = 4'd8;
  localparam logic [3:0] SELECT_NINETY = 4'd9;

  // register addresses
  localparam logic [4:0] A_CONTROL       = 5'h00;
  localparam logic [4:0] A_OVERRIDE      = 5'h01;
  localparam logic [4:0] A_TARGET_LOW    = 5'h02;
  localparam logic [4:0] A_TARGET_HIGH   = 5'h03;
  localparam logic [4:0] A_REACH         = 5'h04;
  localparam logic [4:0] A_FMON_LENGTH   = 5'h05;
  localparam logic [4:0] A_STATUS        = 5'h06;
  localparam logic [4:0] A_STATE         = 5'h07;
  localparam logic [4:0] A_RESULT        = 5'h08;
  localparam logic [4:0] A_COUNT_LOW     = 5'h09;
  localparam logic [4:0] A_COUNT_HIGH    = 5'h0A;
  localparam logic [4:0] A_SLOPE_LOW     = 5'h0B;
  localparam logic [4:0] A_SLOPE_HIGH    = 5'h0C;
  localparam logic [4:0] A_EVENTS        = 5'h0D;
  localparam logic [4:0] A_FMON_LOW      = 5'h0E;
  localparam logic [4:0] A_FMON_HIGH     = 5'h0F;
  localparam logic [4:0] A_MON_ZERO      = 5'h10;
  localparam logic [4:0] A_MON_NINETY    = 5'h11;
  localparam logic [4:0] A_MON_DEVIATION = 5'h12;
  localparam logic [4:0] A_LOCK_COUNT    = 5'h1A;
  localparam logic [4:0] A_MON_INDEX     = 5'h1B;
  localparam logic [4:0] A_MON_CODE      = 5'h1C;

  // clock crossings
  logic [2:0] fb_delta, q4_delta;
  logic       rot_first, rot_seen, comp_first, comp_seen;

  elvox_gray_count fb_count (.CK(FB_CK), .RSTB(RSTB), .REF_CK(REF_CK), .DELTA(fb_delta));
  elvox_gray_count q4_count (.CK(Q4), .RSTB(RSTB), .REF_CK(REF_CK), .DELTA(q4_delta));

  // ROT is cleared with rot_det itself while the ring is off
  always_ff @(posedge REF_CK or negedge RSTB)
    if (!RSTB) begin
      rot_first <= 1'b0;
      rot_seen <= 1'b0;
      comp_first <= 1'b0;
      comp_seen <= 1'b0;
    end else begin
      rot_first <= ROT && RING_EN;
      rot_seen <= rot_first && RING_EN;
      comp_first <= COMP;
      comp_seen <= comp_first;
    end

  // register writes
  logic        research_enable, band_override, icp_override;
  logic [3:0]  override_band;
  logic [2:0]  override_icp;
  logic [15:0] target;
  logic [7:0]  reach;
  logic [7:0]  fmon_length;
  logic [2:0]  monitor_index;
  logic        start, monitor_start, fmon_start, clear_loss;

  assign start         = WE && ADDR == A_CONTROL && WDATA[0];
  assign monitor_start = WE && ADDR == A_CONTROL && WDATA[2];
  assign fmon_start    = WE && ADDR == A_CONTROL && WDATA[3];
  assign clear_loss    = WE && ADDR == A_CONTROL && WDATA[6];

  always_ff @(posedge REF_CK or negedge RSTB)
    if (!RSTB) begin
      research_enable <= 1'b0;
      band_override <= 1'b0;
      icp_override <= 1'b0;
      override_band <= 4'd15;
      override_icp <= 3'd4;
      target <= 16'd820;
      reach <= 8'd24;
      fmon_length <= 8'd16;
      monitor_index <= 3'd0;
    end else if (WE) begin
      case (ADDR)
        A_CONTROL: begin
          research_enable <= WDATA[1];
          band_override <= WDATA[4];
          icp_override <= WDATA[5];
        end
        A_OVERRIDE: begin
          override_band <= WDATA[3:0];
          override_icp <= WDATA[6:4];
        end
        A_TARGET_LOW:  target[7:0] <= WDATA;
        A_TARGET_HIGH: target[15:8] <= WDATA;
        A_REACH:       reach <= WDATA;
        A_FMON_LENGTH: fmon_length <= WDATA;
        A_MON_INDEX:   monitor_index <= WDATA[2:0];
        default: ;
      endcase
    end

  // sequencer
  logic [3:0]  state;
  logic [13:0] timer;
  logic [13:0] window;
  logic [15:0] count;
  logic [15:0] delta;
  logic [15:0] result;
  logic        in_window, timer_done;
  logic [1:0]  tries;
  logic        rot_bad;
  logic [15:0] ring_slow;
  logic        ring_good;
  logic [1:0]  search_bit;
  logic [3:0]  code;
  logic [15:0] code_count;
  logic        neighbour;
  logic [15:0] count_vmid;
  logic        cal_step;
  logic [15:0] cal_low;
  logic [15:0] slope;
  logic [15:0] chord;
  logic [15:0] chord_scaled;
  logic [3:0]  gain_step;
  logic [19:0] product;
  logic [19:0] best_error;
  logic [2:0]  best_code;
  logic [2:0]  good_windows;
  logic [7:0]  lock_windows;
  logic [7:0]  lock_count;
  logic        lock_fail;
  logic [7:0]  running;
  logic [7:0]  running_next;
  logic [7:0]  lock_reference;
  logic [7:0]  drift;
  logic [3:0]  loss_events;
  logic [3:0]  researches;

  always_comb
    case (state)
      RING_CHECK,
      RING_TUNE:      window = 14'(RING_WINDOW);
      SEARCH:         window = 14'(SEARCH_WINDOW);
      FINAL:          window = 14'(FINAL_WINDOW);
      CALIBRATE:      window = 14'(CAL_WINDOW);
      CLOSE, LOCKED:  window = 14'(LOCK_WINDOW);
      default:        window = '0;
    endcase

  assign delta      = (state == CLOSE || state == LOCKED) ? {13'd0, fb_delta} : {13'd0, q4_delta};
  assign in_window  = timer < window;
  assign timer_done = timer == '0;
  assign result     = count + delta;

  assign running_next = running + {5'd0, fb_delta} - 8'd1;
  assign drift        = running - lock_reference;

  logic        crossed;
  logic [3:0]  next_step;
  logic [13:0] next_timer;

  assign ring_good  = state == RING_TUNE && !rot_bad && rot_seen
                      && ring_slow >= RING_LOW && ring_slow <= RING_HIGH
                      && result >= RING_LOW && result <= RING_HIGH && result >= ring_slow + RING_STEP;

  assign crossed    = neighbour && (code_count > FINAL_TARGET ? result <= FINAL_TARGET
                                                              : result >= FINAL_TARGET);
  // a chord below VMID spans about 1.3 times the one above it (the hold levels' rppd lengths),
  // so its count difference is scaled by 49/64 to the upper chord's span
  assign chord        = result > cal_low ? result - cal_low : 16'd0;
  assign chord_scaled = count_vmid > FINAL_TARGET ? chord - (chord >> 2) + (chord >> 6) : chord;

  assign next_step  = icp_override ? CLOSE : CALIBRATE;
  assign next_timer = icp_override ? 14'(LOCK_WINDOW - 1) : 14'(CAL_SETTLE + CAL_WINDOW - 1);

  function automatic logic [15:0] distance(input logic [15:0] a, input logic [15:0] b);
    return a > b ? a - b : b - a;
  endfunction

  logic [19:0] gain_error;
  assign gain_error = product > {4'd0, target} ? product - {4'd0, target} : {4'd0, target} - product;

  // the count is never cleared, so a slow drift adds up across windows
  always_ff @(posedge REF_CK or negedge RSTB)
    if (!RSTB)
      running <= '0;
    else
      running <= running_next;

  always_ff @(posedge REF_CK or negedge RSTB)
    if (!RSTB) begin
      state <= IDLE;
      timer <= '0;
      count <= '0;
      tries <= '0;
      rot_bad <= 1'b0;
      ring_slow <= '0;
      search_bit <= '0;
      code <= 4'd15;
      code_count <= '0;
      neighbour <= 1'b0;
      count_vmid <= '0;
      cal_step <= 1'b0;
      cal_low <= '0;
      slope <= '0;
      gain_step <= '0;
      product <= '0;
      best_error <= '0;
      best_code <= '0;
      good_windows <= '0;
      lock_windows <= '0;
      lock_count <= '0;
      lock_fail <= 1'b0;
      lock_reference <= '0;
      loss_events <= '0;
      researches <= '0;
      BAND <= 4'd15;
      ICP <= 3'd4;
      HOLD <= 1'b1;
      HOLD_SEL <= 2'b00;
      RING_EN <= 1'b0;
      DIV_RSTB <= 1'b0;
      LOCK <= 1'b0;
      BAND_FAIL <= 1'b0;
      GAIN_FAIL <= 1'b0;
      ROT_FAIL <= 1'b0;
      LOSS <= 1'b0;
    end else begin
      if (in_window)
        count <= result;
      if (!timer_done)
        timer <= timer - 14'd1;
      if (clear_loss)
        LOSS <= 1'b0;

      if (start) begin
        state <= BIAS;
        timer <= 14'(BIAS_CYCLES - 1);
        tries <= '0;
        loss_events <= '0;
        researches <= '0;
        lock_fail <= 1'b0;
        BAND <= 4'd15;
        HOLD <= 1'b1;
        HOLD_SEL <= 2'b00;
        RING_EN <= 1'b0;
        DIV_RSTB <= 1'b0;
        LOCK <= 1'b0;
        BAND_FAIL <= 1'b0;
        GAIN_FAIL <= 1'b0;
        ROT_FAIL <= 1'b0;
      end else
        case (state)

          // bias up with the ring stopped
          BIAS:
            if (timer_done) begin
              state <= RING_START;
              timer <= 14'(RING_CYCLES - 1);
              RING_EN <= 1'b1;
            end

          // ring start, then the divider
          RING_START:
            if (timer_done) begin
              state <= RING_DIVIDER;
              timer <= 14'(DIVIDER_CYCLES - 1);
              DIV_RSTB <= 1'b1;
            end

          RING_DIVIDER:
            if (timer_done) begin
              state <= RING_CHECK;
              timer <= 14'(RING_WINDOW - 1);
              count <= '0;
              rot_bad <= 1'b0;
            end

          // rotation, then the count at code 15 against code 0
          RING_CHECK,
          RING_TUNE: begin
            if (!rot_seen)
              rot_bad <= 1'b1;
            if (timer_done) begin
              count <= '0;
              if (state == RING_CHECK && !rot_bad && rot_seen) begin
                state <= RING_TUNE;
                timer <= 14'(BAND_SETTLE + RING_WINDOW - 1);
                ring_slow <= result;
                BAND <= 4'd0;
              end else begin
                tries <= tries + 2'd1;
                if (ring_good) begin
                  if (band_override) begin
                    state <= FINAL;
                    timer <= 14'(BAND_SETTLE + FINAL_WINDOW - 1);
                    code <= override_band;
                    BAND <= override_band;
                    neighbour <= 1'b0;
                  end else begin
                    state <= SEARCH;
                    timer <= 14'(BAND_SETTLE + SEARCH_WINDOW - 1);
                    search_bit <= 2'd3;
                    BAND <= 4'b1000;
                  end
                end else if (tries == 2'(RING_TRIES - 1)) begin
                  state <= FAILED;
                  ROT_FAIL <= 1'b1;
                end else begin
                  state <= RING_OFF;
                  timer <= 14'(RING_OFF_CYCLES - 1);
                  RING_EN <= 1'b0;
                  DIV_RSTB <= 1'b0;
                  BAND <= 4'd15;
                end
              end
            end
          end

          RING_OFF:
            if (timer_done) begin
              state <= RING_START;
              timer <= 14'(RING_CYCLES - 1);
              RING_EN <= 1'b1;
            end

          // binary search at VMID, higher codes being slower
          SEARCH:
            if (timer_done) begin
              count <= '0;
              if (search_bit == 2'd0) begin
                state <= FINAL;
                timer <= 14'(BAND_SETTLE + FINAL_WINDOW - 1);
                code <= result < SEARCH_TARGET ? BAND & 4'b1110 : BAND;
                BAND <= result < SEARCH_TARGET ? BAND & 4'b1110 : BAND;
                neighbour <= 1'b0;
              end else begin
                timer <= 14'(BAND_SETTLE + SEARCH_WINDOW - 1);
                search_bit <= search_bit - 2'd1;
                BAND <= (result < SEARCH_TARGET ? BAND & ~(4'd1 << search_bit) : BAND)
                        | (4'd1 << (search_bit - 2'd1));
              end
            end

          // the code against its neighbour across 4.0 GHz, keeping the nearer
          FINAL:
            if (timer_done) begin
              count <= '0;
              timer <= 14'(BAND_SETTLE + FINAL_WINDOW - 1);
              if (band_override || (!neighbour && result == FINAL_TARGET)) begin
                count_vmid <= result;
                state <= next_step;
                timer <= next_timer;
              end else if (crossed) begin
                if (distance(result, FINAL_TARGET) < distance(code_count, FINAL_TARGET)) begin
                  code <= BAND;
                  count_vmid <= result;
                end else begin
                  BAND <= code;
                  count_vmid <= code_count;
                end
                state <= next_step;
                timer <= next_timer;
              end else begin
                code <= BAND;
                code_count <= result;
                neighbour <= 1'b1;
                if (result > FINAL_TARGET && BAND != 4'd15)
                  BAND <= BAND + 4'd1;
                else if (result < FINAL_TARGET && BAND != 4'd0)
                  BAND <= BAND - 4'd1;
                else begin
                  count_vmid <= result;
                  if ((BAND == 4'd0 && result + {8'd0, reach} < FINAL_TARGET)
                      || (BAND == 4'd15 && result > FINAL_TARGET + {8'd0, reach})) begin
                    state <= FAILED;
                    BAND_FAIL <= 1'b1;
                  end else begin
                    state <= next_step;
                    timer <= next_timer;
                  end
                end
              end
              if (icp_override)
                ICP <= override_icp;
              cal_step <= 1'b0;
              good_windows <= '0;
              lock_windows <= '0;
            end

          // loop gain from the chord between two hold levels on the lock point's side
          CALIBRATE: begin
            HOLD_SEL <= count_vmid > FINAL_TARGET ? (cal_step ? 2'b00 : 2'b01)
                                                  : (cal_step ? 2'b10 : 2'b00);
            if (timer_done) begin
              count <= '0;
              if (!cal_step) begin
                cal_step <= 1'b1;
                cal_low <= result;
                timer <= 14'(CAL_SETTLE + CAL_WINDOW - 1);
              end else begin
                state <= GAIN;
                slope <= chord_scaled;
                product <= 20'(chord_scaled) * 20'd6;
                gain_step <= '0;
                best_error <= '1;
                best_code <= '0;
                HOLD_SEL <= 2'b00;
              end
            end
          end

          // ICP with (6 + code) times the slope nearest the target
          GAIN:
            if (gain_step == 4'd8) begin
              if (slope == '0) begin
                ICP <= 3'd7;
                GAIN_FAIL <= 1'b1;
                state <= FAILED;
              end else begin
                // a slope outside the codes' reach is flagged, and the loop still closes at
                // the end code, where it is stable with a bandwidth off its window
                ICP <= best_code;
                GAIN_FAIL <= best_error > {4'd0, slope} >> 1;
                state <= CLOSE;
                timer <= 14'(LOCK_WINDOW - 1);
                count <= '0;
              end
            end else begin
              if (gain_error < best_error) begin
                best_error <= gain_error;
                best_code <= gain_step[2:0];
              end
              product <= product + {4'd0, slope};
              gain_step <= gain_step + 4'd1;
            end

          // loop closed, four equal windows in a row for lock
          CLOSE: begin
            HOLD <= 1'b0;
            HOLD_SEL <= 2'b00;
            if (timer_done) begin
              count <= '0;
              timer <= 14'(LOCK_WINDOW - 1);
              lock_count <= result[7:0];
              lock_windows <= lock_windows + 8'd1;
              good_windows <= result == 16'(LOCK_WINDOW) ? good_windows + 3'd1 : 3'd0;
              if (result == 16'(LOCK_WINDOW) && good_windows == 3'(LOCK_WINDOWS - 1)) begin
                state <= LOCKED;
                LOCK <= 1'b1;
                lock_reference <= running_next;
              end else if (lock_windows == 8'(LOCK_TIMEOUT - 1)) begin
                state <= FAILED;
                lock_fail <= 1'b1;
                HOLD <= 1'b1;
              end
            end
          end

          // armed only here, on a move of two from the count at lock
          LOCKED: begin
            if (timer_done) begin
              count <= '0;
              timer <= 14'(LOCK_WINDOW - 1);
              lock_count <= result[7:0];
            end
            if (drift != 8'd0 && drift != 8'd1 && drift != 8'hFF) begin
              LOCK <= 1'b0;
              LOSS <= 1'b1;
              if (loss_events != 4'hF)
                loss_events <= loss_events + 4'd1;
              if (research_enable) begin
                if (researches != 4'hF)
                  researches <= researches + 4'd1;
                state <= BIAS;
                timer <= 14'(BIAS_CYCLES - 1);
                tries <= '0;
                BAND <= 4'd15;
                HOLD <= 1'b1;
                HOLD_SEL <= 2'b00;
                RING_EN <= 1'b0;
                DIV_RSTB <= 1'b0;
              end else
                state <= LOST;
            end
          end

          FAILED: begin
            HOLD <= 1'b1;
            HOLD_SEL <= 2'b00;
          end

          default: ;
        endcase
    end

  // monitor search
  logic       monitor_busy, monitor_done;
  logic [3:0] monitor_select;
  logic [7:0] monitor_timer;
  logic [2:0] monitor_bit;
  logic       monitor_settling;
  logic [7:0] zero_code, ninety_code;
  logic [7:0] pair_code [8];
  logic [10:0] pair_sum;
  logic [7:0] trial;

  assign trial = comp_seen ? DAC : DAC & ~(8'd1 << monitor_bit);

  always_ff @(posedge REF_CK or negedge RSTB)
    if (!RSTB) begin
      monitor_busy <= 1'b0;
      monitor_done <= 1'b0;
      monitor_select <= '0;
      monitor_timer <= '0;
      monitor_bit <= '0;
      monitor_settling <= 1'b0;
      zero_code <= '0;
      ninety_code <= '0;
      for (int k = 0; k < 8; k++)
        pair_code[k] <= '0;
      pair_sum <= '0;
      MSEL <= '0;
      DAC <= '0;
      MON_EN <= 1'b0;
    end else if (monitor_start) begin
      monitor_busy <= 1'b1;
      monitor_done <= 1'b0;
      monitor_select <= SELECT_ZERO;
      monitor_timer <= 8'(2 * MONITOR_SETTLE - 1);
      monitor_settling <= 1'b1;
      pair_sum <= '0;
      MSEL <= SELECT_ZERO;
      DAC <= '0;
      MON_EN <= 1'b1;
    end else if (monitor_busy) begin
      if (monitor_timer != '0)
        monitor_timer <= monitor_timer - 8'd1;
      else if (monitor_settling) begin
        monitor_settling <= 1'b0;
        monitor_bit <= 3'd7;
        monitor_timer <= 8'(MONITOR_BIT_WAIT - 1);
        DAC <= 8'h80;
      end else if (monitor_bit != 3'd0) begin
        monitor_bit <= monitor_bit - 3'd1;
        monitor_timer <= 8'(MONITOR_BIT_WAIT - 1);
        DAC <= trial | (8'd1 << (monitor_bit - 3'd1));
      end else begin
        case (monitor_select)
          SELECT_ZERO:   zero_code <= trial;
          SELECT_NINETY: ninety_code <= trial;
          default: begin
            pair_code[monitor_select[2:0]] <= trial;
            pair_sum <= pair_sum + {3'd0, trial};
          end
        endcase

        // zero, ninety, then pairs 0 to 7
        monitor_timer <= 8'(MONITOR_SETTLE - 1);
        monitor_settling <= 1'b1;
        DAC <= '0;
        if (monitor_select == SELECT_ZERO)
          monitor_select <= SELECT_NINETY;
        else if (monitor_select == SELECT_NINETY)
          monitor_select <= 4'd0;
        else
          monitor_select <= monitor_select + 4'd1;
        MSEL <= monitor_select == SELECT_ZERO ? SELECT_NINETY
              : monitor_select == SELECT_NINETY ? 4'd0 : monitor_select + 4'd1;
        if (monitor_select == 4'd7) begin
          monitor_busy <= 1'b0;
          monitor_done <= 1'b1;
          MSEL <= '0;
          MON_EN <= 1'b0;
        end
      end
    end

  // deviation from the mean in eighths of a code, saturated
  function automatic logic [7:0] deviation(input logic [7:0] pair, input logic [10:0] sum);
    logic signed [12:0] eighths;
    eighths = $signed({2'b00, pair, 3'b000}) - $signed({2'b00, sum});
    if (eighths > 13'sd127)
      return 8'h7F;
    if (eighths < -13'sd128)
      return 8'h80;
    return eighths[7:0];
  endfunction

  // frequency monitor
  logic        fmon_busy, fmon_done;
  logic [13:0] fmon_timer;
  logic [15:0] fmon_count, fmon_result;

  always_ff @(posedge REF_CK or negedge RSTB)
    if (!RSTB) begin
      fmon_busy <= 1'b0;
      fmon_done <= 1'b0;
      fmon_timer <= '0;
      fmon_count <= '0;
      fmon_result <= '0;
    end else if (fmon_start) begin
      fmon_busy <= 1'b1;
      fmon_done <= 1'b0;

      // a length of 0 wraps to 16384 cycles
      fmon_timer <= {fmon_length, 6'd0} - 14'd1;
      fmon_count <= '0;
    end else if (fmon_busy) begin
      fmon_count <= fmon_count + {13'd0, fb_delta};
      if (fmon_timer == '0) begin
        fmon_busy <= 1'b0;
        fmon_done <= 1'b1;
        fmon_result <= fmon_count + {13'd0, fb_delta};
      end else
        fmon_timer <= fmon_timer - 14'd1;
    end

  // register reads
  logic [7:0] read_value;
  logic [4:0] deviation_index;

  assign deviation_index = ADDR - A_MON_DEVIATION;

  always_comb
    case (ADDR)
      A_CONTROL:     read_value = {2'b00, icp_override, band_override, 2'b00, research_enable, 1'b0};
      A_OVERRIDE:    read_value = {1'b0, override_icp, override_band};
      A_TARGET_LOW:  read_value = target[7:0];
      A_TARGET_HIGH: read_value = target[15:8];
      A_REACH:       read_value = reach;
      A_FMON_LENGTH: read_value = fmon_length;
      A_STATUS:      read_value = {fmon_done, monitor_done, lock_fail, ROT_FAIL, GAIN_FAIL, BAND_FAIL,
                                   LOSS, LOCK};
      A_STATE:       read_value = {fmon_busy, monitor_busy, tries, state};
      A_RESULT:      read_value = {1'b0, ICP, BAND};
      A_COUNT_LOW:   read_value = count_vmid[7:0];
      A_COUNT_HIGH:  read_value = count_vmid[15:8];
      A_SLOPE_LOW:   read_value = slope[7:0];
      A_SLOPE_HIGH:  read_value = slope[15:8];
      A_EVENTS:      read_value = {researches, loss_events};
      A_FMON_LOW:    read_value = fmon_result[7:0];
      A_FMON_HIGH:   read_value = fmon_result[15:8];
      A_MON_ZERO:    read_value = zero_code;
      A_MON_NINETY:  read_value = ninety_code;
      A_LOCK_COUNT:  read_value = lock_count;
      A_MON_INDEX:   read_value = {5'd0, monitor_index};
      A_MON_CODE:    read_value = pair_code[monitor_index];
      default:
        if (ADDR >= A_MON_DEVIATION && ADDR < A_MON_DEVIATION + 5'd8)
          read_value = deviation(pair_code[deviation_index[2:0]], pair_sum);
        else
          read_value = '0;
    endcase

  always_ff @(posedge REF_CK or negedge RSTB)
    if (!RSTB)
      RDATA <= '0;
    else
      RDATA <= read_value;

endmodule
