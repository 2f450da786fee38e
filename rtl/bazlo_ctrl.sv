`timescale 1ns / 1ps

// the largest code whose current M(g) = 2^c * 8 / (15 - f) keeps difference * M(g) within TARGET
module bazlo_gain_code #(
    parameter int TARGET = 68
) (
    input  logic [9:0] difference,
    output logic [4:0] code,
    output logic       at_end
);

  always_comb begin
    code   = 5'd0;
    at_end = 1'b1;
    for (int g = 0; g < 32; g++)
      if ({10'd0, difference} * (20'd8 << (g / 8)) <= 20'(TARGET) * 20'(15 - g % 8)) begin
        code   = 5'(g);
        at_end = g == 31;
      end
  end

endmodule

module bazlo_ctrl (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       fb_fast,
    input  logic       rst_n,
    input  logic       vctrl_low,
    input  logic       vctrl_high,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       enable,
    output logic       settle,
    output logic       hold,
    output logic       div_rst,
    output logic [1:0] ratio,
    output logic [2:0] band,
    output logic [4:0] gain,
    output logic [1:0] hold_level,
    output logic       locked,
    output logic       cal_fail
);

  localparam int BIAS_CYCLES = 64;
  localparam int BAND_SETTLE_CYCLES = 2;
  localparam int DIVIDER_RESET_CYCLES = 2;
  localparam int SEARCH_WINDOW = 16;
  localparam int GAIN_WINDOW = 64;
  localparam int HOLD_SETTLE_CYCLES = 16;
  localparam int GAIN_TARGET = 52;
  localparam int LOCK_WINDOW = 16;
  localparam int LOCK_WINDOWS = 4;
  localparam int LOSS_WINDOWS = 2;
  localparam int FALSE_LOCK_WINDOWS = 8;
  localparam int ACQUIRE_WINDOWS = 64;
  localparam int WATCHDOG_CYCLES = 4;

  // code 24 gives 32 uA a cell at tt, the current of the pump before it was calibrated
  localparam logic [4:0] RESET_GAIN = 5'd24;

  // the monitor must report for four lock windows in a row, so that an overshoot during acquisition
  // does not fail a band that holds the target near the window edge
  localparam int OUTSIDE_CYCLES = 64;

  typedef enum logic [3:0] {
    OFF,
    BIAS,
    SEARCH,
    GAIN_HIGH,
    GAIN_LOW,
    GAIN_RETURN,
    DIVIDER_RESET,
    ACQUIRE,
    LOCKED,
    FAILED,
    RECOVER
  } state_t;

  typedef enum logic [1:0] {
    WINDOW_IDLE,
    WINDOW_WAIT,
    WINDOW_OPEN,
    WINDOW_CLOSE
  } window_state_t;

  // reset synchronisers
  logic [1:0] ref_reset_sync;
  logic [1:0] fb_reset_sync;
  logic [1:0] fast_reset_sync;
  logic ref_rst_n;
  logic fb_rst_n;
  logic fast_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) fb_reset_sync <= 2'b00;
    else fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  always_ff @(posedge fb_fast or negedge rst_n)
    if (!rst_n) fast_reset_sync <= 2'b00;
    else fast_reset_sync <= {fast_reset_sync[0], 1'b1};

  assign ref_rst_n  = ref_reset_sync[1];
  assign fb_rst_n   = fb_reset_sync[1];
  assign fast_rst_n = fast_reset_sync[1];

  // signals crossing between the domains
  logic       window_request;
  logic       window_launch;
  logic [1:0] window_sync;
  logic       window_last;
  logic [7:0] fb_count;
  logic [1:0] window_ack_sync;
  logic [1:0] fast_window_sync;
  logic       fast_window_last;
  logic [9:0] fast_count;
  logic [1:0] fast_missing_sync;
  logic [1:0] fast_ack_sync;
  logic [1:0] ref_gray;
  logic [1:0] ref_gray_sync0;
  logic [1:0] ref_gray_sync1;
  logic [1:0] ref_gray_last;
  logic [2:0] silence;
  logic       watchdog_armed;
  logic       enable_flop;
  logic       div_rst_flop;
  logic       ref_missing;
  logic       missing_ack;
  logic [1:0] missing_ack_sync;
  logic [1:0] missing_sync;
  logic       phase_sample;
  logic       phase_late;
  logic [1:0] low_sync;
  logic [1:0] high_sync;

  // feedback domain: window counter
  // the window opens and closes through the same two stages, so the count is exact to one
  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      window_sync <= 2'b00;
      window_last <= 1'b0;
      fb_count    <= 8'd0;
    end else if (ref_missing) begin
      window_sync <= 2'b00;
      window_last <= 1'b0;
      fb_count    <= 8'd0;
    end else begin
      window_sync <= {window_sync[0], window_launch};
      window_last <= window_sync[1];
      if (window_sync[1] && !window_last) fb_count <= 8'd1;
      else if (window_sync[1] && fb_count != 8'hff) fb_count <= fb_count + 8'd1;
    end

  // fast feedback domain: window counter for the search and the gain calibration
  always_ff @(posedge fb_fast or negedge fast_rst_n)
    if (!fast_rst_n) begin
      fast_missing_sync <= 2'b00;
      fast_window_sync  <= 2'b00;
      fast_window_last  <= 1'b0;
      fast_count        <= 10'd0;
    end else begin
      fast_missing_sync <= {fast_missing_sync[0], ref_missing};
      if (fast_missing_sync[1]) begin
        fast_window_sync <= 2'b00;
        fast_window_last <= 1'b0;
        fast_count       <= 10'd0;
      end else begin
        fast_window_sync <= {fast_window_sync[0], window_launch};
        fast_window_last <= fast_window_sync[1];
        if (fast_window_sync[1] && !fast_window_last) fast_count <= 10'd1;
        else if (fast_window_sync[1] && fast_count != 10'h3ff) fast_count <= fast_count + 10'd1;
      end
    end

  // feedback domain: reference watchdog
  // a two-bit Gray count of reference edges is seen to change within four samples for any fb_clk
  // from a third to four times ref_clk, where a plain toggle would alias with fb_clk at half rate
  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ref_gray_sync0   <= 2'b00;
      ref_gray_sync1   <= 2'b00;
      ref_gray_last    <= 2'b00;
      ref_missing      <= 1'b0;
      missing_ack_sync <= 2'b00;
    end else begin
      ref_gray_sync0   <= ref_gray;
      ref_gray_sync1   <= ref_gray_sync0;
      ref_gray_last    <= ref_gray_sync1;
      missing_ack_sync <= {missing_ack_sync[0], missing_ack};

      if (watchdog_armed && ref_gray_sync1 == ref_gray_last && silence == 3'(WATCHDOG_CYCLES - 1)) ref_missing <= 1'b1;
      else if (missing_ack_sync[1] && silence != 3'(WATCHDOG_CYCLES)) ref_missing <= 1'b0;
    end

  // the silence count restarts whenever the divider is held, because fb_clk stops then and
  // the synchroniser refills with a stale code when it starts again
  wire watchdog_rst_n = fb_rst_n && enable_flop && !div_rst_flop;

  always_ff @(posedge fb_clk or negedge watchdog_rst_n)
    if (!watchdog_rst_n) begin
      silence        <= 3'd0;
      watchdog_armed <= 1'b0;
    end else if (ref_gray_sync1 != ref_gray_last) begin
      silence        <= 3'd0;
      watchdog_armed <= 1'b1;
    end else if (silence != 3'(WATCHDOG_CYCLES)) begin
      silence <= silence + 3'd1;
    end

  // reference domain: synchronisers
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_gray        <= 2'b00;
      window_ack_sync <= 2'b00;
      fast_ack_sync   <= 2'b00;
      missing_sync    <= 2'b00;
      phase_sample    <= 1'b0;
      phase_late      <= 1'b0;
      low_sync        <= 2'b00;
      high_sync       <= 2'b00;
    end else begin
      ref_gray        <= {ref_gray[0], !ref_gray[1]};
      window_ack_sync <= {window_ack_sync[0], window_sync[1]};
      fast_ack_sync   <= {fast_ack_sync[0], fast_window_sync[1]};
      missing_sync    <= {missing_sync[0], ref_missing};
      phase_sample    <= fb_clk;
      phase_late      <= phase_sample;
      low_sync        <= {low_sync[0], vctrl_low};
      high_sync       <= {high_sync[0], vctrl_high};
    end

  wire slow_ack     = window_ack_sync[1];
  wire fast_ack     = fast_ack_sync[1];
  wire any_ack      = slow_ack || fast_ack;
  wire missing      = missing_sync[1];
  wire out_of_window = low_sync[1] || high_sync[1];

  // registers
  logic       control_enable;
  logic [1:0] control_ratio;
  logic       control_manual;
  logic       control_relock;
  logic [2:0] manual_band;
  logic [4:0] manual_gain;
  logic       lost_sticky;
  logic       ref_lost_sticky;
  logic       cal_done;
  logic       cal_fail_flag;
  logic       gain_out_of_range;
  logic       locked_flag;
  logic [7:0] last_count;
  logic [7:0] gain_count;
  logic [2:0] band_flop;
  logic [4:0] gain_flop;

  wire write_control = reg_write && reg_addr == 3'd0;
  wire write_band    = reg_write && reg_addr == 3'd1;
  wire write_status  = reg_write && reg_addr == 3'd2;
  wire write_gain    = reg_write && reg_addr == 3'd4;
  wire restart_request = write_control && reg_wdata[3] && reg_wdata[0];
  wire ratio_change    = write_control && reg_wdata[2:1] != control_ratio && reg_wdata[0];

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      control_enable <= 1'b1;
      control_ratio  <= 2'd2;
      control_manual <= 1'b0;
      control_relock <= 1'b1;
      manual_band    <= 3'd4;
      manual_gain    <= RESET_GAIN;
    end else begin
      if (write_control) begin
        control_enable <= reg_wdata[0];
        control_ratio  <= reg_wdata[2:1];
        control_manual <= reg_wdata[4];
        control_relock <= reg_wdata[5];
      end
      if (write_band) manual_band <= reg_wdata[2:0];
      if (write_gain) manual_gain <= reg_wdata[4:0];
    end

  // window engine
  window_state_t window_state;
  logic [7:0] window_length;
  logic [8:0] window_timer;
  logic [7:0] window_open_cycles;
  logic       window_ack_seen;
  logic       window_done;
  logic       window_valid;
  logic [9:0] window_count;
  logic       window_fast;
  logic       window_start;
  logic [7:0] window_start_length;
  logic       window_start_fast;
  logic       window_abort;

  wire window_ack     = window_fast ? fast_ack : slow_ack;
  wire window_timeout = window_timer == {window_length, 1'b0} - 9'd1;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      window_state       <= WINDOW_IDLE;
      window_length      <= 8'(2 * SEARCH_WINDOW);
      window_timer       <= 9'd0;
      window_open_cycles <= 8'd0;
      window_ack_seen    <= 1'b0;
      window_request     <= 1'b0;
      window_done        <= 1'b0;
      window_valid       <= 1'b0;
      window_count       <= 10'd0;
      window_fast        <= 1'b0;
    end else begin
      window_done <= 1'b0;
      if (window_abort) begin
        window_state   <= WINDOW_IDLE;
        window_request <= 1'b0;
      end else begin
        if (window_state != WINDOW_IDLE) window_timer <= window_timer + 9'd1;
        case (window_state)
          // both counters must have seen the last window close before the next one opens
          WINDOW_IDLE:
            if (window_start) begin
              if (any_ack) window_state <= WINDOW_WAIT;
              else window_state <= WINDOW_OPEN;
              window_request     <= !any_ack;
              window_length      <= window_start_length;
              window_fast        <= window_start_fast;
              window_timer       <= 9'd0;
              window_open_cycles <= 8'd0;
              window_ack_seen    <= 1'b0;
            end
          WINDOW_WAIT:
            if (!any_ack) begin
              window_state   <= WINDOW_OPEN;
              window_request <= 1'b1;
            end
          WINDOW_OPEN: begin
            window_open_cycles <= window_open_cycles + 8'd1;
            if (window_ack) window_ack_seen <= 1'b1;
            if (window_open_cycles == window_length - 8'd1) begin
              window_state   <= WINDOW_CLOSE;
              window_request <= 1'b0;
            end
          end
          WINDOW_CLOSE: begin
            if (window_ack) window_ack_seen <= 1'b1;
            if (window_ack_seen && !window_ack) begin
              window_state <= WINDOW_IDLE;
              window_done  <= 1'b1;
              window_valid <= 1'b1;
              window_count <= window_fast ? fast_count : {2'b00, fb_count};
            end
          end
        endcase
        if (window_state != WINDOW_IDLE && window_timeout && !(window_state == WINDOW_CLOSE && window_ack_seen && !window_ack)) begin
          window_state   <= WINDOW_IDLE;
          window_request <= 1'b0;
          window_done    <= 1'b1;
          window_valid   <= 1'b0;
        end
      end
    end

  // the window is launched half a cycle after the request, away from the edge that fb_clk locks to
  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) window_launch <= 1'b0;
    else window_launch <= window_request;

  // gain code
  logic [9:0] count_high;
  logic [9:0] count_low;
  logic [4:0] calibrated_gain;
  logic [4:0] gain_code;
  logic       gain_at_end;

  wire       gain_rising     = count_high > count_low;
  wire [9:0] gain_difference = gain_rising ? count_high - count_low : 10'd0;

  bazlo_gain_code #(
      .TARGET(GAIN_TARGET)
  ) gain_calculator (
      .difference(gain_difference),
      .code(gain_code),
      .at_end(gain_at_end)
  );

  // sequencer
  state_t     state;
  logic [6:0] step_timer;
  logic [1:0] search_step;
  logic [2:0] search_band;
  logic [2:0] trial_band;
  logic [9:0] trial_count;
  logic       window_pending;
  logic [2:0] good_run;
  logic [2:0] false_run;
  logic       window_phase_bad;
  logic       window_out_of_window;
  logic [6:0] acquire_windows;
  logic [1:0] miss_run;
  logic       end_trial;
  logic       resume_allowance;
  logic [5:0] outside_run;
  logic       keep_calibration;

  wire [9:0] trial_target = search_step >= 2'd2 ? 10'(4 * SEARCH_WINDOW) : 10'(2 * SEARCH_WINDOW);
  wire       trial_slow   = window_count < trial_target;

  function automatic logic [9:0] distance(input logic [9:0] count, input logic [9:0] target);
    return count > target ? count - target : target - count;
  endfunction

  wire exact_window = window_valid && window_count == 10'(LOCK_WINDOW);

  // an end band whose count lies beyond the target is tried in the loop, because its span is not
  // known here: a target below band 0 rails vctrl low, one above band 7 rails it high
  wire end_trial_outside = search_band == 3'd0 ? low_sync[1] : high_sync[1];
  wire end_trial_failed  = end_trial && outside_run == 6'(OUTSIDE_CYCLES - 1) && end_trial_outside;

  wire [2:0] next_band_bit = search_step == 2'd0 ? 3'b010 : 3'b001;
  wire       gain_window   = state == GAIN_HIGH || state == GAIN_LOW;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state                <= OFF;
      step_timer           <= 7'd0;
      search_step          <= 2'd0;
      search_band          <= 3'd4;
      trial_band           <= 3'd4;
      trial_count          <= 10'd0;
      window_pending       <= 1'b0;
      window_start         <= 1'b0;
      window_start_length  <= 8'(2 * SEARCH_WINDOW);
      window_start_fast    <= 1'b0;
      window_abort         <= 1'b0;
      good_run             <= 3'd0;
      false_run            <= 3'd0;
      window_phase_bad     <= 1'b0;
      window_out_of_window <= 1'b0;
      acquire_windows      <= 7'd0;
      miss_run             <= 2'd0;
      end_trial            <= 1'b0;
      resume_allowance     <= 1'b0;
      outside_run          <= 6'd0;
      keep_calibration     <= 1'b0;
      count_high           <= 10'd0;
      count_low            <= 10'd0;
      calibrated_gain      <= RESET_GAIN;
      gain_count           <= 8'd0;
      gain_out_of_range    <= 1'b0;
      cal_done             <= 1'b0;
      cal_fail_flag        <= 1'b0;
      locked_flag          <= 1'b0;
      lost_sticky          <= 1'b0;
      ref_lost_sticky      <= 1'b0;
      last_count           <= 8'd0;
    end else begin
      window_start <= 1'b0;
      window_abort <= 1'b0;
      step_timer   <= step_timer + 7'd1;

      if (window_done && window_valid) last_count <= window_count > 10'd255 ? 8'd255 : window_count[7:0];
      if (state == ACQUIRE && end_trial && end_trial_outside) outside_run <= outside_run + 6'd1;
      else outside_run <= 6'd0;
      if (state == OFF || state == BIAS || state == SEARCH) end_trial <= 1'b0;
      if (window_request) begin
        window_phase_bad     <= window_phase_bad || phase_late;
        window_out_of_window <= window_out_of_window || out_of_window;
      end

      if (write_status && reg_wdata[3]) lost_sticky <= 1'b0;
      if (write_status && reg_wdata[4]) ref_lost_sticky <= 1'b0;
      if (missing) ref_lost_sticky <= 1'b1;

      // a restart or ratio write while the reference is away or during the bias wait is kept
      // until the wait ends
      if ((restart_request || ratio_change) && (state == RECOVER || state == BIAS)) keep_calibration <= 1'b0;

      if (!control_enable || (write_control && !reg_wdata[0])) begin
        state            <= OFF;
        locked_flag      <= 1'b0;
        window_abort     <= 1'b1;
        window_pending   <= 1'b0;
        keep_calibration <= 1'b0;
      end else if (missing && state != OFF && state != FAILED && state != RECOVER) begin
        state          <= RECOVER;
        locked_flag    <= 1'b0;
        window_abort   <= 1'b1;
        window_pending <= 1'b0;
        if (state != BIAS) keep_calibration <= cal_done;
      end else if ((restart_request || ratio_change) && state != BIAS && state != OFF && state != RECOVER) begin
        end_trial      <= 1'b0;
        locked_flag    <= 1'b0;
        window_abort   <= 1'b1;
        window_pending <= 1'b0;
        step_timer     <= 7'd0;
        if (write_control ? reg_wdata[4] : control_manual) begin
          state <= DIVIDER_RESET;
        end else begin
          state             <= SEARCH;
          search_step       <= 2'd0;
          search_band       <= 3'd4;
          cal_done          <= 1'b0;
          cal_fail_flag     <= 1'b0;
          gain_out_of_range <= 1'b0;
        end
      end else begin
        case (state)
          OFF: begin
            step_timer       <= 7'd0;
            keep_calibration <= 1'b0;
            if (control_enable) state <= BIAS;
          end

          BIAS:
            if (step_timer == 7'(BIAS_CYCLES - 1)) begin
              step_timer       <= 7'd0;
              keep_calibration <= 1'b0;
              if (control_manual || (keep_calibration && !restart_request && !ratio_change)) begin
                state <= DIVIDER_RESET;
              end else begin
                state             <= SEARCH;
                search_step       <= 2'd0;
                search_band       <= 3'd4;
                cal_done          <= 1'b0;
                cal_fail_flag     <= 1'b0;
                gain_out_of_range <= 1'b0;
              end
            end

          SEARCH:
            if (!window_pending) begin
              if (step_timer == 7'(BAND_SETTLE_CYCLES)) begin
                window_start        <= 1'b1;
                window_start_length <= search_step >= 2'd2 ? 8'(2 * SEARCH_WINDOW) : 8'(SEARCH_WINDOW);
                window_start_fast   <= 1'b1;
                window_pending      <= 1'b1;
              end
            end else if (window_done) begin
              window_pending <= 1'b0;
              step_timer     <= 7'd0;
              if (!window_valid) begin
                cal_done      <= 1'b1;
                cal_fail_flag <= 1'b1;
                state         <= FAILED;
              end else if (search_step != 2'd3) begin
                trial_band  <= search_band;
                trial_count <= window_count;
                if (search_step == 2'd2) begin
                  if (trial_slow && search_band == 3'd7) begin
                    end_trial        <= 1'b1;
                    resume_allowance <= 1'b0;
                    state            <= GAIN_HIGH;
                  end else begin
                    search_band <= trial_slow ? search_band + 3'd1 : search_band - 3'd1;
                    search_step <= 2'd3;
                  end
                end else begin
                  search_band <= (trial_slow ? search_band : search_band & ~(search_step == 2'd0 ? 3'b100 : 3'b010)) | next_band_bit;
                  search_step <= search_step + 2'd1;
                end
              end else begin
                resume_allowance <= 1'b0;
                state            <= GAIN_HIGH;
                if (distance(window_count, 10'(4 * SEARCH_WINDOW)) < distance(trial_count, 10'(4 * SEARCH_WINDOW))) begin
                  end_trial <= search_band == 3'd0 && window_count > 10'(4 * SEARCH_WINDOW);
                end else begin
                  search_band <= trial_band;
                  end_trial   <= trial_band == 3'd0 && trial_count > 10'(4 * SEARCH_WINDOW);
                end
              end
            end

          // hold above vmid, then below it, one window at each level after the settle
          GAIN_HIGH, GAIN_LOW:
            if (!window_pending) begin
              if (step_timer == 7'(HOLD_SETTLE_CYCLES - 1)) begin
                window_start        <= 1'b1;
                window_start_length <= 8'(GAIN_WINDOW);
                window_start_fast   <= 1'b1;
                window_pending      <= 1'b1;
              end
            end else if (window_done) begin
              window_pending <= 1'b0;
              step_timer     <= 7'd0;
              if (!window_valid) begin
                cal_done      <= 1'b1;
                cal_fail_flag <= 1'b1;
                state         <= FAILED;
              end else if (state == GAIN_HIGH) begin
                count_high <= window_count;
                state      <= GAIN_LOW;
              end else begin
                count_low <= window_count;
                state     <= GAIN_RETURN;
              end
            end

          // back at vmid for a settle before the divider restart
          GAIN_RETURN:
            if (step_timer == 7'(HOLD_SETTLE_CYCLES - 1)) begin
              step_timer        <= 7'd0;
              cal_done          <= 1'b1;
              calibrated_gain   <= gain_code;
              gain_out_of_range <= gain_at_end;
              gain_count        <= gain_difference > 10'd255 ? 8'd255 : gain_difference[7:0];
              if (gain_rising) begin
                state <= DIVIDER_RESET;
              end else begin
                cal_fail_flag <= 1'b1;
                state         <= FAILED;
              end
            end

          DIVIDER_RESET:
            if (step_timer == 7'(DIVIDER_RESET_CYCLES - 1)) begin
              state            <= ACQUIRE;
              good_run         <= 3'd0;
              false_run        <= 3'd0;
              resume_allowance <= 1'b0;
              if (!(resume_allowance && end_trial)) acquire_windows <= 7'd0;
            end

          ACQUIRE, LOCKED: begin
            // the next window is requested as the last one reports; a change of state aborts it.
            // Lock windows count fb_clk, because in lock fb_fast rises next to the falling ref_clk
            // edge that launches the window.
            if (!window_pending || window_done) begin
              window_start         <= 1'b1;
              window_start_length  <= 8'(LOCK_WINDOW);
              window_start_fast    <= 1'b0;
              window_pending       <= 1'b1;
              window_phase_bad     <= 1'b0;
              window_out_of_window <= 1'b0;
            end

            if (state == LOCKED && (out_of_window || (window_done && !exact_window && miss_run == 2'(LOSS_WINDOWS - 1)))) begin
              locked_flag     <= 1'b0;
              lost_sticky     <= 1'b1;
              miss_run        <= 2'd0;
              window_abort    <= 1'b1;
              window_pending  <= 1'b0;
              step_timer      <= 7'd0;
              acquire_windows <= 7'd0;
              good_run        <= 3'd0;
              false_run       <= 3'd0;
              if (control_relock && control_manual) begin
                state <= DIVIDER_RESET;
              end else if (control_relock) begin
                state             <= SEARCH;
                search_step       <= 2'd0;
                search_band       <= 3'd4;
                cal_done          <= 1'b0;
                cal_fail_flag     <= 1'b0;
                gain_out_of_range <= 1'b0;
              end else begin
                state <= ACQUIRE;
              end
            end else if (state == LOCKED && window_done) begin
              miss_run <= exact_window ? 2'd0 : miss_run + 2'd1;
            end else if (state == ACQUIRE && end_trial_failed) begin
              cal_fail_flag  <= 1'b1;
              state          <= FAILED;
              window_abort   <= 1'b1;
              window_pending <= 1'b0;
            end else if (window_done) begin
              if (acquire_windows != 7'(ACQUIRE_WINDOWS)) acquire_windows <= acquire_windows + 7'd1;
              if (exact_window && !window_out_of_window && !window_phase_bad) begin
                false_run <= 3'd0;
                good_run  <= good_run + 3'd1;
                if (good_run == 3'(LOCK_WINDOWS - 1)) begin
                  good_run    <= 3'd0;
                  state       <= LOCKED;
                  locked_flag <= 1'b1;
                  miss_run    <= 2'd0;
                  end_trial   <= 1'b0;
                end
              end else if (end_trial && acquire_windows >= 7'(ACQUIRE_WINDOWS - 1)) begin
                // the end band never locked: fail once rather than search again
                cal_fail_flag  <= 1'b1;
                state          <= FAILED;
                window_abort   <= 1'b1;
                window_pending <= 1'b0;
              end else if (exact_window && !window_out_of_window) begin
                // exact counts with fb_clk in the wrong half cycle: a false lock that does not drift away
                good_run  <= 3'd0;
                false_run <= false_run + 3'd1;
                if (false_run == 3'(FALSE_LOCK_WINDOWS - 1)) begin
                  false_run        <= 3'd0;
                  resume_allowance <= 1'b1;
                  state            <= DIVIDER_RESET;
                  step_timer       <= 7'd0;
                  window_abort     <= 1'b1;
                  window_pending   <= 1'b0;
                end
              end else begin
                good_run  <= 3'd0;
                false_run <= 3'd0;
                if (acquire_windows >= 7'(ACQUIRE_WINDOWS - 1) && control_relock) begin
                  step_timer     <= 7'd0;
                  window_abort   <= 1'b1;
                  window_pending <= 1'b0;
                  if (control_manual) begin
                    state <= DIVIDER_RESET;
                  end else begin
                    state             <= SEARCH;
                    search_step       <= 2'd0;
                    search_band       <= 3'd4;
                    cal_done          <= 1'b0;
                    cal_fail_flag     <= 1'b0;
                    gain_out_of_range <= 1'b0;
                  end
                end
              end
            end
          end

          FAILED: ;

          // the offset current stops with ref_clk, so a returning reference goes back through the bias wait
          RECOVER:
            if (!missing && !any_ack) begin
              step_timer <= 7'd0;
              state      <= BIAS;
            end

          default: state <= OFF;
        endcase
      end
    end

  // outputs
  logic       hold_request;
  logic       div_rst_request;
  logic       hold_flop;
  logic       settle_flop;
  logic [1:0] hold_level_flop;
  logic [7:0] read_data;

  assign hold_request    = !(state == ACQUIRE || state == LOCKED);
  assign div_rst_request = state == OFF || state == DIVIDER_RESET;

  // hold and div_rst fall together on a rising ref_clk edge. The divider's first fb_p edge then comes
  // half a cycle later, after ref_p, and its first fb_n edge after ref_n, so both detectors start on
  // a reference edge. A later ref_clk edge can fall next to an fb edge, so hold must not wait for one.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      hold_flop       <= 1'b1;
      hold_level_flop <= 2'b00;
      div_rst_flop    <= 1'b1;
      missing_ack     <= 1'b0;
      enable_flop     <= 1'b0;
      settle_flop     <= 1'b0;
      band_flop       <= 3'd4;
      gain_flop       <= RESET_GAIN;
      reg_rdata       <= 8'd0;
    end else begin
      hold_flop       <= hold_request;
      hold_level_flop <= state == GAIN_HIGH ? 2'b01 : (state == GAIN_LOW ? 2'b10 : 2'b00);
      div_rst_flop    <= div_rst_request;
      missing_ack     <= missing && hold_request;
      enable_flop     <= state != OFF;
      settle_flop     <= state == BIAS;
      band_flop       <= control_manual ? manual_band : search_band;
      gain_flop       <= control_manual ? manual_gain : calibrated_gain;
      reg_rdata       <= read_data;
    end

  always_comb
    case (reg_addr)
      3'd0: read_data = {2'b00, control_relock, control_manual, 1'b0, control_ratio, control_enable};
      3'd1: read_data = {5'b00000, band_flop};
      3'd2: read_data = {2'b00, gain_out_of_range, ref_lost_sticky, lost_sticky, cal_fail_flag, cal_done, locked_flag};
      3'd3: read_data = last_count;
      3'd4: read_data = {3'b000, gain_flop};
      3'd5: read_data = gain_count;
      default: read_data = 8'd0;
    endcase

  // a missing reference freezes the ref_clk flops, so the watchdog parks the hold at vmid itself
  assign enable     = enable_flop;
  assign settle     = settle_flop;
  assign hold       = hold_flop || ref_missing;
  assign hold_level = ref_missing ? 2'b00 : hold_level_flop;
  assign div_rst    = div_rst_flop;
  assign ratio      = control_ratio;
  assign band       = band_flop;
  assign gain       = gain_flop;
  assign locked     = locked_flag && !ref_missing;
  assign cal_fail   = cal_fail_flag;

endmodule
