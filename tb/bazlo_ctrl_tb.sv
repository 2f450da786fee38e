`timescale 1ns / 1ps

module bazlo_ctrl_tb;

  localparam real REF_PERIOD = 16.0;
  localparam real VMID = 0.85;
  localparam real MONITOR_LOW = 0.55;
  localparam real MONITOR_HIGH = 1.15;
  localparam real RAIL_LOW = 0.5;
  localparam real RAIL_HIGH = 1.2;
  localparam real PROPORTIONAL = 0.075;
  localparam real INTEGRAL = 0.005;
  localparam real HOLD_STEP = 0.25;
  localparam int  HOLD_SETTLE_CYCLES = 16;
  localparam int  GAIN_WINDOW = 64;

  // every case together stays well inside this count of reference cycles
  localparam int  BENCH_CYCLES = 60000;

  // oscillator bands, from tests/cases/osc_bands.txt through benches/logic.py
  real band_frequency[0:7];
  real band_gain[0:7];
  initial begin
`include "osc_bands.svh"
  end

  // stimulus and model settings
  real  scale = 1.0;
  real  gain_scale = 1.0;
  real  drift = 1.0;
  real  fb_skew = 0.0;
  real  ref_duty = 0.5;
  real  divider_delay = 1.0;
  real  corrector_delay = 2.8;
  bit   ref_running = 1;
  bit   fb_stop = 0;
  bit   force_high = 0;
  bit   force_low = 0;
  bit   fb_gate = 0;
  bit   monitor_off = 0;

  logic ref_clk = 0;
  logic bench_clk = 1;
  logic rst_n = 1;
  logic fb_p = 0;
  logic fb_clk = 0;
  logic fb_fast = 0;
  logic ref_model = 0;
  logic vctrl_low = 0;
  logic vctrl_high = 0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic reg_write = 0;
  wire [7:0] reg_rdata;
  wire enable, settle, hold, div_rst, locked, cal_fail;
  wire [1:0] ratio;
  wire [2:0] band;
  wire [4:0] gain;
  wire [1:0] hold_level;

  bazlo_ctrl dut (
      .ref_clk(ref_clk),
      .fb_clk(fb_clk),
      .fb_fast(fb_fast),
      .rst_n(rst_n),
      .vctrl_low(vctrl_low),
      .vctrl_high(vctrl_high),
      .reg_addr(reg_addr),
      .reg_wdata(reg_wdata),
      .reg_write(reg_write),
      .reg_rdata(reg_rdata),
      .enable(enable),
      .settle(settle),
      .hold(hold),
      .div_rst(div_rst),
      .ratio(ratio),
      .band(band),
      .gain(gain),
      .hold_level(hold_level),
      .locked(locked),
      .cal_fail(cal_fail)
  );

  // clocks
  always #(REF_PERIOD / 2) bench_clk = !bench_clk;

  initial forever begin
    if (ref_running) begin
      ref_clk = 1;
      #(REF_PERIOD * ref_duty);
      ref_clk = 0;
      #(REF_PERIOD * (1.0 - ref_duty));
    end else begin
      ref_clk = 0;
      @(posedge bench_clk);
    end
  end

  // reference as the detectors see it, after the corrector, squared to 50 %
  always @(posedge ref_clk) begin
    ref_model <= #(corrector_delay) 1'b1;
    ref_model <= #(corrector_delay + REF_PERIOD / 2) 1'b0;
  end

  // loop filter and oscillator
  real v_integral = VMID;
  real v_proportional = 0.0;
  real vctrl = VMID;
  real detector_error[0:1] = '{0.0, 0.0};
  real last_error = 0.0;

  function automatic real clamp(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  function automatic int divide_ratio(input logic [1:0] code);
    return code == 2'd0 ? 12 : (code == 2'd1 ? 14 : 16);
  endfunction

  function automatic real hold_voltage(input logic [1:0] level);
    return level == 2'b01 ? VMID + HOLD_STEP : (level == 2'b10 ? VMID - HOLD_STEP : VMID);
  endfunction

  function automatic real oscillator(input int code, input real v);
    return scale * drift * (band_frequency[code] + gain_scale * band_gain[code] * (v - VMID));
  endfunction

  real vctrl_min = VMID;
  real vctrl_max = VMID;

  task automatic update_vctrl;
    vctrl = clamp(v_integral + v_proportional, RAIL_LOW, RAIL_HIGH);
    vctrl_low = (!monitor_off && vctrl < MONITOR_LOW) || force_low;
    vctrl_high = (!monitor_off && vctrl > MONITOR_HIGH) || force_high;
    if (!hold) begin
      vctrl_min = vctrl < vctrl_min ? vctrl : vctrl_min;
      vctrl_max = vctrl > vctrl_max ? vctrl : vctrl_max;
    end
  endtask

  always @(force_high or force_low) update_vctrl();

  // two tristate detectors, detector 0 on rising and detector 1 on falling edges, cleared while hold is asserted
  bit  up_pending[0:1] = '{0, 0};
  bit  down_pending[0:1] = '{0, 0};
  real up_time[0:1] = '{0.0, 0.0};
  real down_time[0:1] = '{0.0, 0.0};

  task automatic apply_error(input int detector, input real error);
    detector_error[detector] = error;
    if (detector == 0) last_error = error;
    v_proportional = PROPORTIONAL * (detector_error[0] + detector_error[1]) / 2;
    v_integral = clamp(v_integral + INTEGRAL * error / 2, RAIL_LOW, RAIL_HIGH);
    update_vctrl();
  endtask

  task automatic reference_edge(input int detector);
    if (down_pending[detector]) begin
      down_pending[detector] = 0;
      apply_error(detector, down_time[detector] - $realtime);
    end else if (up_pending[detector]) begin
      apply_error(detector, $realtime - up_time[detector]);
      up_time[detector] = $realtime;
    end else begin
      up_pending[detector] = 1;
      up_time[detector] = $realtime;
    end
  endtask

  task automatic feedback_edge(input int detector);
    if (up_pending[detector]) begin
      up_pending[detector] = 0;
      apply_error(detector, $realtime - up_time[detector]);
    end else if (down_pending[detector]) begin
      apply_error(detector, down_time[detector] - $realtime);
      down_time[detector] = $realtime;
    end else begin
      down_pending[detector] = 1;
      down_time[detector] = $realtime;
    end
  endtask

  // the hold switch ties vctrl and C1 to the selected level at once
  always @(hold or hold_level)
    if (hold) begin
      up_pending = '{0, 0};
      down_pending = '{0, 0};
      detector_error = '{0.0, 0.0};
      v_integral = hold_voltage(hold_level);
      v_proportional = 0.0;
      update_vctrl();
    end

  always @(posedge ref_model) if (!hold) reference_edge(0);
  always @(negedge ref_model) if (!hold) reference_edge(1);
  always @(posedge fb_p) if (!hold) feedback_edge(0);
  always @(negedge fb_p) if (!hold) feedback_edge(1);

  // divider, stopped and cleared while div_rst is high: the counter gives fb_fast at f/(N/2), whose
  // rising edges toggle the static divide-by-2
  logic fb_divided = 0;
  logic fb_counter = 0;
  int   counter_phase = 0;
  wire  fb_running = enable && !div_rst && !fb_stop;

  initial forever begin
    wait (fb_running);
    #(divide_ratio(ratio) / (4.0 * oscillator(band, vctrl)) * 1e9);
    if (fb_running) begin
      counter_phase++;
      fb_counter = counter_phase % 2 == 0;
      if (fb_counter) fb_divided = !fb_divided;
    end
  end

  always @(negedge fb_running) begin
    fb_divided = 0;
    fb_counter = 0;
    counter_phase = 0;
  end

  always @(fb_divided) fb_p <= #(divider_delay) fb_divided;
  always @(fb_counter) fb_fast <= #(divider_delay) fb_counter;

  always @(fb_p or fb_gate) fb_clk <= #(fb_skew) fb_p && !fb_gate;

  // checks
  int    failures = 0;
  string case_name = "";

  task automatic check(input bit ok, input string what);
    if (ok) $display("PASS %s: %s", case_name, what);
    else begin
      $display("FAIL %s: %s", case_name, what);
      failures++;
    end
  endtask

  // bench watchdog
  int bench_cycles = 0;

  always @(posedge bench_clk) begin
    bench_cycles++;
    if (bench_cycles == BENCH_CYCLES) begin
      $display("FAIL %s: bench stopped after %0d reference cycles", case_name, BENCH_CYCLES);
      failures++;
      $display("failures = %0d", failures);
      $finish;
    end
  end

  // sequence monitors
  int   cycle = 0;
  int   search_windows = 0;
  int   calibration_windows = 0;
  int   calibration_settle_errors = 0;
  int   search_count_errors = 0;
  int   search_div_rst_errors = 0;
  int   settle_errors = 0;
  int   settle_cycles = 0;
  int   div_rst_pulses = 0;
  int   div_rst_cycles = 0;
  int   div_rst_last_cycles = 0;
  int   div_rst_edge_errors = 0;
  int   hold_edge_errors = 0;
  int   hold_releases = 0;
  int   fb_edges_since_release = 0;
  int   window_length = 0;
  real  expected_count = 0.0;
  real  last_ref_fall = 0.0;
  real  lock_time = 0.0;
  real  lock_error = 0.0;
  int   open_cycle = 0;
  int   lock_losses = 0;
  int   lock_rises = 0;
  int   first_window_cycle = -1;
  int   settle_fall_cycle = -1;
  int   div_rst_rise_cycle = -1;
  int   div_rst_fall_cycle = -1;
  int   hold_fall_cycle = -1;
  int   first_hold_fall_cycle = -1;
  int   lock_cycle = -1;
  int   last_window_close_cycle = -1;
  int   level_change_cycle = 0;
  int   first_level_cycle = -1;
  int   vmid_return_cycle = -1;
  int   launch_edge_errors = 0;
  int   lock_windows = 0;
  int   cal_fail_cycle = -1;
  bit   cal_fail_low = 0;
  bit   cal_fail_high = 0;
  bit   end_trial_seen = 0;
  int   end_count = 0;
  logic [1:0] launch_level = 2'b00;
  bit   launch_held = 0;
  int   settle_run = 0;
  string search_lengths = "";
  string calibration_lengths = "";
  string calibration_levels = "";

  real last_ref_rise = 0.0;
  real fb_phase = 0.0;

  always @(posedge bench_clk) cycle++;
  always @(posedge ref_clk) last_ref_rise = $realtime;
  always @(posedge fb_p) fb_phase = $realtime - last_ref_rise;
  always @(negedge ref_clk) last_ref_fall = $realtime;

  always @(hold_level) begin
    level_change_cycle = cycle;
    if (hold_level != 2'b00 && first_level_cycle < 0) first_level_cycle = cycle;
    if (hold_level == 2'b00) vmid_return_cycle = cycle;
  end

  always @(posedge dut.window_launch) begin
    if ($realtime != last_ref_fall) launch_edge_errors++;
    if (!dut.hold_flop && !locked) lock_windows++;
    open_cycle = cycle;
    if (first_window_cycle < 0) first_window_cycle = cycle;
    if (settle) settle_errors++;
    // the sequencer's own hold marks a search or calibration window, while a lost reference forces hold alone
    launch_held = dut.hold_flop;
    if (dut.hold_flop) begin
      launch_level = hold_level;
      if (hold_level == 2'b00) search_windows++;
      else begin
        calibration_windows++;
        calibration_levels = {calibration_levels, $sformatf(" %0d%0d", hold_level[1], hold_level[0])};
        if (cycle - level_change_cycle < HOLD_SETTLE_CYCLES) calibration_settle_errors++;
      end
      if (div_rst) search_div_rst_errors++;
      expected_count = oscillator(band, hold_voltage(hold_level)) * 2.0 / divide_ratio(ratio) * REF_PERIOD * 1e-9;
    end
  end

  always @(negedge dut.window_launch) begin
    window_length = cycle - open_cycle;
    if ($realtime != last_ref_fall) launch_edge_errors++;
    if (launch_held && launch_level == 2'b00) begin
      last_window_close_cycle = cycle;
      search_lengths = {search_lengths, $sformatf(" %0d", window_length)};
    end else if (launch_held) begin
      calibration_lengths = {calibration_lengths, $sformatf(" %0d", window_length)};
    end
  end

  always @(posedge ref_clk)
    if (dut.window_done && dut.window_valid && dut.hold_flop) begin
      if (launch_level == 2'b00) end_count = dut.window_count;
      if ($abs(dut.window_count - expected_count * window_length) > 1.0) begin
        search_count_errors++;
        $display("INFO %s: window of %0d cycles at band %0d, hold level %0d, counted %0d, model %.2f", case_name, window_length,
                 band, launch_level, dut.window_count, expected_count * window_length);
      end
    end

  always @(posedge settle) settle_run = 0;

  always @(posedge ref_clk) begin
    if (settle) settle_cycles++;
    if (settle) settle_run++;
    if (div_rst && enable) div_rst_cycles++;
  end

  always @(negedge settle) settle_fall_cycle = cycle;

  always @(posedge div_rst) begin
    div_rst_cycles = 0;
    fb_edges_since_release = 0;
    if (enable) div_rst_rise_cycle = cycle;
  end

  always @(negedge div_rst) begin
    if ($realtime != last_ref_rise) div_rst_edge_errors++;
    if (div_rst_rise_cycle >= 0) begin
      div_rst_pulses++;
      div_rst_last_cycles = div_rst_cycles;
      div_rst_fall_cycle = cycle;
    end
  end

  always @(posedge fb_clk) if (!div_rst) fb_edges_since_release++;

  always @(negedge hold) begin
    hold_releases++;
    hold_fall_cycle = cycle;
    if (hold_releases == 1) first_hold_fall_cycle = cycle;
    if ($realtime != last_ref_rise) hold_edge_errors++;
    if (fb_edges_since_release != 0) hold_edge_errors++;
  end

  always @(posedge locked) begin
    lock_time = $realtime;
    lock_cycle = cycle;
    lock_error = last_error;
    lock_rises++;
  end

  always @(negedge locked) lock_losses++;

  always @(posedge cal_fail) begin
    cal_fail_cycle = cycle;
    cal_fail_low = vctrl_low;
    cal_fail_high = vctrl_high;
  end

  always @(posedge dut.end_trial) end_trial_seen = 1;

  // longest monitor report after hold release, in reference cycles
  int outside_now = 0;
  int outside_longest = 0;

  always @(posedge ref_clk) begin
    outside_now = !hold && (vctrl_low || vctrl_high) ? outside_now + 1 : 0;
    if (outside_now > outside_longest) outside_longest = outside_now;
  end

  // register port
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge bench_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1;
    @(posedge ref_clk);
    #1;
    reg_write = 0;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    @(negedge bench_clk);
    reg_addr = address;
    @(posedge ref_clk);
    #1;
    data = reg_rdata;
  endtask

  // case control
  real reset_release = 0.0;

  task automatic clear_monitors;
    search_windows = 0;
    calibration_windows = 0;
    calibration_settle_errors = 0;
    search_count_errors = 0;
    search_div_rst_errors = 0;
    settle_errors = 0;
    settle_cycles = 0;
    div_rst_pulses = 0;
    div_rst_edge_errors = 0;
    hold_edge_errors = 0;
    hold_releases = 0;
    lock_losses = 0;
    lock_rises = 0;
    lock_time = 0.0;
    first_window_cycle = -1;
    settle_fall_cycle = -1;
    div_rst_rise_cycle = -1;
    div_rst_fall_cycle = -1;
    hold_fall_cycle = -1;
    first_hold_fall_cycle = -1;
    lock_cycle = -1;
    last_window_close_cycle = -1;
    first_level_cycle = -1;
    vmid_return_cycle = -1;
    launch_edge_errors = 0;
    lock_windows = 0;
    cal_fail_cycle = -1;
    cal_fail_low = 0;
    cal_fail_high = 0;
    end_trial_seen = 0;
    end_count = 0;
    outside_longest = 0;
    search_lengths = "";
    calibration_lengths = "";
    calibration_levels = "";
  endtask

  task automatic start_case(input string name, input real part_scale);
    case_name = name;
    scale = part_scale;
    gain_scale = 1.0;
    monitor_off = 0;
    drift = 1.0;
    fb_skew = 0.0;
    divider_delay = 1.0;
    corrector_delay = 2.8;
    ref_running = 1;
    ref_duty = 0.5;
    fb_stop = 0;
    force_high = 0;
    force_low = 0;
    reg_write = 0;
    reg_addr = 3'd0;
    rst_n = 0;
    repeat (4) @(posedge bench_clk);
    clear_monitors();
    fb_gate = 0;
    @(negedge bench_clk);
    rst_n = 1;
    cycle = 0;
    reset_release = $realtime;
    vctrl_min = VMID;
    vctrl_max = VMID;
    repeat (3) @(posedge bench_clk);
  endtask

  task automatic wait_for_lock(input int cycles, output bit seen);
    seen = 0;
    for (int k = 0; k < cycles; k++) begin
      @(posedge bench_clk);
      if (locked) begin
        seen = 1;
        break;
      end
    end
  endtask

  task automatic wait_for_loss(input int cycles, output int taken);
    taken = -1;
    for (int k = 0; k < cycles; k++) begin
      @(posedge bench_clk);
      if (!locked) begin
        taken = k;
        break;
      end
    end
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge bench_clk);
  endtask

  // bounded waits for a step of the sequence, seen on the outputs
  typedef enum int {
    STEP_BIAS,
    STEP_SEARCH,
    STEP_CALIBRATION,
    STEP_ACQUISITION,
    STEP_LOCK,
    STEP_SECOND_WINDOW,
    STEP_LAUNCH
  } step_t;

  function automatic bit step_reached(input step_t step);
    case (step)
      STEP_BIAS:          return settle;
      STEP_SEARCH:        return hold && !settle && search_windows > 0 && hold_level == 2'b00 && first_level_cycle < 0;
      STEP_CALIBRATION:   return hold_level == 2'b01;
      STEP_ACQUISITION:   return !hold && !locked;
      STEP_LOCK:          return locked;
      STEP_SECOND_WINDOW: return search_windows >= 2;
      STEP_LAUNCH:        return dut.window_launch;
      default:            return 0;
    endcase
  endfunction

  task automatic wait_for_step(input step_t step, input int cycles, output bit seen);
    seen = step_reached(step);
    for (int k = 0; k < cycles && !seen; k++) begin
      @(posedge bench_clk or posedge dut.window_launch);
      seen = step_reached(step);
    end
    if (!seen) check(0, $sformatf("%s not reached in %0d cycles", step.name(), cycles));
  endtask

  function automatic int nearest_band(input logic [1:0] code);
    real target;
    int  best;
    target = divide_ratio(code) * 1e9 / REF_PERIOD;
    best = 0;
    for (int b = 1; b < 8; b++)
      if ($abs(oscillator(b, VMID) - target) < $abs(oscillator(best, VMID) - target)) best = b;
    return best;
  endfunction

  // the chosen band may differ from the nearest only inside two counts of a doubled window
  function automatic bit band_is_nearest(input int chosen, input logic [1:0] code);
    real target;
    target = divide_ratio(code) * 1e9 / REF_PERIOD;
    return $abs(oscillator(chosen, VMID) - target) <= $abs(oscillator(nearest_band(code), VMID) - target) + target * 2.0 / 64.0;
  endfunction

  // gain calibration reference: the pump multiple of code g is 2^(g/8) * 8 / (15 - g%8), compared
  // with the target over the count difference in integers
  function automatic bit code_fits(input int difference, input int code);
    return difference * 8 * (1 << (code / 8)) <= dut.GAIN_TARGET * (15 - code % 8);
  endfunction

  function automatic int expected_code(input int difference);
    int code;
    code = 31;
    while (code > 0 && !code_fits(difference, code)) code--;
    return code;
  endfunction

  function automatic bit expected_at_end(input int difference);
    return expected_code(difference) == 31 || !code_fits(difference, 0);
  endfunction

  // count difference between the two hold levels that the model gives in the selected band
  function automatic real model_difference;
    return (oscillator(band, VMID + HOLD_STEP) - oscillator(band, VMID - HOLD_STEP)) * 2.0 / divide_ratio(ratio) *
           GAIN_WINDOW * REF_PERIOD * 1e-9;
  endfunction

  task automatic check_gain;
    logic [7:0] code;
    logic [7:0] count;
    logic [7:0] status;
    real model;
    model = model_difference();
    read_register(3'd4, code);
    read_register(3'd5, count);
    read_register(3'd2, status);
    $display("INFO %s: gain code %0d, count difference %0d, model %.2f", case_name, code, count, model);
    check($abs(count - model) < 2.0, $sformatf("count difference %0d, model %.2f", count, model));
    check(code == expected_code(count) && gain == code[4:0], $sformatf("gain code %0d, expected %0d, output %0d", code, expected_code(count), gain));
    check(status[5] == expected_at_end(count), $sformatf("gain out of range %0d", status[5]));
  endtask

  task automatic check_calibration_sequence;
    check(calibration_windows == 2 && calibration_lengths == " 64 64" && calibration_levels == " 01 10",
          $sformatf("calibration windows of%s cycles at levels%s", calibration_lengths, calibration_levels));
    check(calibration_settle_errors == 0, "every calibration window opened after a full settle");
    check(hold_level == 2'b00 && vmid_return_cycle >= 0 && hold_fall_cycle - vmid_return_cycle >= HOLD_SETTLE_CYCLES + 2 &&
          div_rst_rise_cycle - vmid_return_cycle >= HOLD_SETTLE_CYCLES,
          $sformatf("hold at vmid %0d cycles before div_rst and %0d before release", div_rst_rise_cycle - vmid_return_cycle,
                    hold_fall_cycle - vmid_return_cycle));
  endtask

  // a write while locked drops lock and runs the search and calibration again
  task automatic check_new_search(input string what);
    int taken;
    bit seen;
    wait_for_loss(4, taken);
    check(taken >= 0, {"locked falls on the ", what});
    wait_cycles(1);
    check(hold, "hold asserted for the new search");
    wait_for_lock(800, seen);
    check(seen, "locked again");
    check(search_windows >= 3, $sformatf("new search of %0d windows", search_windows));
    check_calibration_sequence();
  endtask

  task automatic check_cold_start(input logic [1:0] code);
    bit seen;
    logic [7:0] status;
    wait_for_lock(940, seen);
    check(seen, $sformatf("lock after reset release (%0.2f us)", seen ? (lock_time - reset_release) / 1000.0 : 0.0));
    check(seen && lock_time - reset_release <= 10000.0, "lock within 10 us");
    check(settle_cycles == 64, $sformatf("settle high for %0d reference cycles", settle_cycles));
    check(settle_errors == 0, "settle low at every count");
    check(search_windows == 4 || search_windows == 3, $sformatf("%0d search windows", search_windows));
    check(search_count_errors == 0, "every search and calibration window within one count of the model");
    check(search_lengths == " 16 16 32 32" || search_lengths == " 16 16 32", $sformatf("search windows of%s cycles", search_lengths));
    check_calibration_sequence();
    check(launch_edge_errors == 0, "every window opened and closed on a falling ref_clk edge");
    check(lock_windows >= 4, $sformatf("%0d lock windows after hold release", lock_windows));
    check(search_div_rst_errors == 0, "divider running through the search and calibration");
    check(div_rst_pulses == 1 && div_rst_last_cycles == 2, $sformatf("div_rst pulses %0d, last %0d cycles", div_rst_pulses, div_rst_last_cycles));
    check(div_rst_edge_errors == 0, "div_rst released on a rising ref_clk edge");
    check(hold_releases == 1 && hold_edge_errors == 0 && hold_fall_cycle == div_rst_fall_cycle,
          "hold released once, with div_rst, before any fb_clk edge");
    check(band_is_nearest(band, code), $sformatf("band %0d, nearest %0d", band, nearest_band(code)));
    check(ratio == code, "ratio output");
    check(!cal_fail, "no cal_fail");
    check(!end_trial_seen, "no end-band trial");
    check(seen && $abs(lock_error) < REF_PERIOD / 4, $sformatf("model phase error %0.3f ns at lock", lock_error));
    read_register(3'd2, status);
    check(status[2:0] == 3'b011, $sformatf("status 0x%02h", status));
    check_gain();
  endtask

  task automatic show_timeline;
    $display("INFO %s: cycles from reset release: settle falls %0d, first window %0d, last search window closes %0d, hold level leaves vmid %0d, returns %0d, div_rst %0d to %0d, hold falls %0d, locked %0d",
             case_name, settle_fall_cycle, first_window_cycle, last_window_close_cycle, first_level_cycle, vmid_return_cycle,
             div_rst_rise_cycle, div_rst_fall_cycle, hold_fall_cycle, lock_cycle);
    $display("STEPS %s reset=%0d bias=%0d search=%0d calibration=%0d divider_restart=%0d acquisition_and_lock=%0d total=%0d", case_name,
             settle_fall_cycle - settle_cycles, settle_cycles, first_level_cycle - settle_fall_cycle, div_rst_rise_cycle - first_level_cycle,
             div_rst_fall_cycle - div_rst_rise_cycle, lock_cycle - hold_fall_cycle, lock_cycle);
  endtask

  // an end band beyond the target: one acquisition, then cal_fail with the band kept and no retry
  task automatic check_end_band_failure(input int end_band, input bit monitor_ends, input bit low_side);
    bit seen;
    int windows_before;
    seen = 0;
    for (int k = 0; k < 2000 && !cal_fail; k++) begin
      @(posedge bench_clk);
      if (locked) seen = 1;
    end
    check(!seen, "no lock");
    check(cal_fail, "cal_fail");
    check(band == end_band, $sformatf("end band kept (band %0d, count %0d of 64)", band, end_count));
    check(end_trial_seen, "end band tried in the loop");
    check(hold_releases == 1 && div_rst_pulses == 1 && hold_fall_cycle < cal_fail_cycle,
          $sformatf("one acquisition, hold released at cycle %0d, cal_fail at %0d", hold_fall_cycle, cal_fail_cycle));
    if (monitor_ends) begin
      if (low_side) check(cal_fail_low && !cal_fail_high, "ended by vctrl_low");
      else check(cal_fail_high && !cal_fail_low, "ended by vctrl_high");
      check(cal_fail_cycle - hold_fall_cycle < 300, $sformatf("cal_fail %0d cycles after hold release", cal_fail_cycle - hold_fall_cycle));
    end else begin
      check(!cal_fail_low && !cal_fail_high, "no monitor report");
      check(cal_fail_cycle - hold_fall_cycle > 64 * 16, $sformatf("cal_fail at the end of the acquisition allowance, %0d cycles after hold release",
            cal_fail_cycle - hold_fall_cycle));
    end
    wait_cycles(2);
    check(hold && !div_rst && !locked, "parked in hold with the divider running");
    windows_before = search_windows;
    wait_cycles(2000);
    check(cal_fail && hold && !locked && band == end_band && hold_releases == 1 && search_windows == windows_before,
          "no retry in 32 us");
  endtask

  // an end band beyond the target at vmid that holds it inside the window
  task automatic check_end_band_lock(input int end_band, input real v_target);
    bit seen;
    logic [7:0] status;
    wait_for_lock(940, seen);
    check(seen && lock_time - reset_release <= 10000.0, $sformatf("locked within 10 us (%0.2f us)", seen ? (lock_time - reset_release) / 1000.0 : 0.0));
    check(!cal_fail, "no cal_fail");
    check(band == end_band, $sformatf("band %0d, count %0d of 64", band, end_count));
    check(end_trial_seen, "end band tried in the loop");
    check(hold_releases == 1 && div_rst_pulses == 1, "one acquisition");
    check($abs(vctrl - v_target) < 0.03 && vctrl > MONITOR_LOW && vctrl < MONITOR_HIGH,
          $sformatf("vctrl %0.3f V at lock, %0.3f to %0.3f V on the way", vctrl, vctrl_min, vctrl_max));
    check(!vctrl_low && !vctrl_high, $sformatf("no monitor report at lock, longest report %0d cycles", outside_longest));
    read_register(3'd2, status);
    check(status[2:0] == 3'b011, $sformatf("status 0x%02h", status));
  endtask

  // band scale and gain scale that put a band at f_vmid at vmid and at f_target at v_target
  task automatic shape_band(input int code, input real f_vmid, input real f_target, input real v_target);
    scale = f_vmid / band_frequency[code];
    gain_scale = (f_target - f_vmid) / (v_target - VMID) / (scale * band_gain[code]);
  endtask

  // gain scale that gives a band the oscillator gain Kvco/N at a ratio
  task automatic set_gain(input int code, input logic [1:0] ratio_code, input real gain_per_ratio);
    gain_scale = gain_per_ratio * divide_ratio(ratio_code) / (scale * band_gain[code]);
  endtask

  // reference stopped low for a number of cycles, with the hold parked at vmid and the counters cleared
  task automatic drop_reference(input int cycles);
    bit parked;
    @(negedge ref_clk);
    ref_running = 0;
    parked = 1;
    wait_cycles(8);
    for (int k = 8; k < cycles; k++) begin
      @(posedge bench_clk);
      parked = parked && hold && hold_level == 2'b00 && !locked;
    end
    check(parked, "hold at vmid and locked low while the reference is away");
    check(dut.fast_count == 10'd0 && dut.fb_count == 8'd0 && !dut.fast_window_sync[1] && !dut.window_sync[1],
          "window counters cleared");
    ref_running = 1;
    for (int k = 0; k < 10 && dut.window_launch; k++) @(posedge bench_clk);
    clear_monitors();
  endtask

  // cases
  bit          seen;
  int          taken;
  int          edges;
  logic [7:0]  data;
  logic [4:0]  code_before;
  int          band_before;
  int          opens_before;
  real         stop_time;
  real         target_top;
  real         target_top_errors[0:2] = '{0.005, 0.02, 0.07};
  real         duties[0:1] = '{0.4, 0.6};
  real         corrector_delays[0:1] = '{1.0, 5.0};
  real         divider_delays[0:1] = '{0.2, 3.0};
  real         release_offsets[0:1] = '{0.5, REF_PERIOD - 0.5};
  step_t       drop_steps[0:4] = '{STEP_BIAS, STEP_SECOND_WINDOW, STEP_CALIBRATION, STEP_ACQUISITION, STEP_LOCK};
  int          drop_delays[0:4] = '{20, 4, 30, 8, 20};
  step_t       drop_step;

  initial begin
    $timeformat(-9, 2, " ns", 10);
    wait_cycles(2);

    // code of the gain calibration over count differences of 1 to 300, with the sequencer in reset
    case_name = "gain_code_sweep";
    rst_n = 0;
    wait_cycles(2);
    $display("gain_target = %0d", dut.GAIN_TARGET);
    seen = 1;
    for (int difference = 1; difference <= 300; difference++) begin
      force dut.gain_calculator.difference = 10'(difference);
      #1;
      $display("gain_code difference=%0d code=%0d at_end=%0d", difference, dut.gain_code, dut.gain_at_end);
      seen = seen && dut.gain_code == expected_code(difference) && dut.gain_at_end == expected_at_end(difference);
    end
    release dut.gain_calculator.difference;
    check(seen, "every code of the sweep is the largest whose pump multiple keeps the product within the target");

    start_case("cold_start_16", 1.0);
    check_cold_start(2'd2);
    show_timeline();
    $display("LOCK ratio16 %0.3f", (lock_time - reset_release) / 1000.0);

    start_case("cold_start_12", 1.0);
    write_register(3'd0, 8'h21);
    check_cold_start(2'd0);
    show_timeline();
    $display("LOCK ratio12 %0.3f", (lock_time - reset_release) / 1000.0);

    start_case("cold_start_14", 1.0);
    write_register(3'd0, 8'h23);
    check_cold_start(2'd1);
    show_timeline();
    $display("LOCK ratio14 %0.3f", (lock_time - reset_release) / 1000.0);

    // reset released just after and just before a ref_clk edge
    foreach (release_offsets[k]) begin
      case_name = $sformatf("reset_release_%0.1f", release_offsets[k]);
      rst_n = 0;
      wait_cycles(4);
      @(posedge ref_clk);
      #(release_offsets[k]);
      rst_n = 1;
      edges = 0;
      for (int j = 0; j < 8 && !enable; j++) begin
        @(posedge ref_clk);
        #0.1;
        edges++;
      end
      check(enable && edges == 4, $sformatf("enable rises on rising ref_clk edge %0d after rst_n, two in the synchroniser", edges));
    end

    // oscillator gain at the ends of its spread: Kvco/N of 10 MHz/V at ratio 16, 63 MHz/V at ratio 12
    start_case("gain_lowest", 1.0);
    set_gain(nearest_band(2'd2), 2'd2, 10e6);
    check_cold_start(2'd2);
    // each window count is exact to one edge, so the difference of 10.24 may read 9 to 12
    check(gain >= expected_code(12) && gain <= expected_code(9), $sformatf("code %0d", gain));

    start_case("gain_highest", 1.0);
    set_gain(nearest_band(2'd0), 2'd0, 63e6);
    write_register(3'd0, 8'h21);
    check_cold_start(2'd0);
    // the difference of 64.5 may read 63 to 66
    check(gain >= expected_code(66) && gain <= expected_code(63), $sformatf("code %0d", gain));

    // too much gain for the weakest pump: code 0, flagged, and the loop acquired all the same
    start_case("gain_above_range", 1.0);
    set_gain(nearest_band(2'd2), 2'd2, 140e6);
    for (int k = 0; k < 600 && hold; k++) @(posedge bench_clk);
    check(!hold && !cal_fail, "hold released");
    check_gain();
    read_register(3'd2, data);
    check(gain == 5'd0 && data[5] && !data[2], $sformatf("code %0d, status 0x%02h", gain, data));

    // no gain: code 31, flagged, and cal_fail with hold kept at vmid
    start_case("gain_flat", 1.0);
    gain_scale = 0.0;
    for (int k = 0; k < 940 && !cal_fail; k++) @(posedge bench_clk);
    wait_cycles(2);
    read_register(3'd2, data);
    check(cal_fail && hold && hold_level == 2'b00 && !locked && hold_releases == 0, "cal_fail, hold at vmid");
    check(gain == 5'd31 && data[5] && data[2] && data[1], $sformatf("code %0d, status 0x%02h", gain, data));
    read_register(3'd5, data);
    check(data == 8'd0, $sformatf("count difference %0d", data));

    // a gain window at ratio 12 in band 0 of a part 2.3 times as fast counts past 255, and a gain of
    // Kvco/N 254 MHz/V puts the difference past it too
    start_case("counts_above_255", 2.3);
    set_gain(0, 2'd0, 254e6);
    write_register(3'd0, 8'h21);
    for (int k = 0; k < 940 && !cal_fail; k++) @(posedge bench_clk);
    check(dut.count_high > 10'd255 && search_count_errors == 0 && calibration_windows == 2,
          $sformatf("high count %0d, every window within one count of the model", dut.count_high));
    read_register(3'd5, data);
    check(data == 8'd255 && model_difference() > 256.0 && gain == 5'd0,
          $sformatf("count difference reads %0d, model %.2f, code %0d", data, model_difference(), gain));

    // monitor reports throughout the calibration change nothing
    start_case("monitor_in_calibration", 1.0);
    wait_for_step(STEP_CALIBRATION, 600, seen);
    force_low = 1;
    force_high = 1;
    for (int k = 0; k < 400 && hold_level != 2'b00; k++) @(posedge bench_clk);
    force_low = 0;
    force_high = 0;
    wait_for_lock(300, seen);
    check(seen && !cal_fail, "locked");
    check_calibration_sequence();
    check_gain();

    // reference duty at both ends of its range, before the corrector
    foreach (duties[k]) begin
      start_case($sformatf("duty_%0.0f", 100 * duties[k]), 1.0);
      ref_duty = duties[k];
      wait_for_lock(940, seen);
      check(seen && lock_time - reset_release <= 10000.0, "locked within 10 us");
      check(band == nearest_band(2'd2) && !cal_fail, $sformatf("band %0d", band));
      check(hold_releases == 1 && hold_edge_errors == 0 && launch_edge_errors == 0, "hold released on a rising edge, windows on falling edges");
      ref_duty = 0.5;
    end

    // every band too slow: band 7 at 1.13 V stays below 1000 MHz
    start_case("slow_part", 0.70);
    check_end_band_failure(7, 1, 0);

    // every band too fast: band 0 at 0.57 V stays above 750 MHz
    start_case("fast_part", 1.30);
    write_register(3'd0, 8'h21);
    check_end_band_failure(0, 1, 1);

    // the same part with the monitor silent: the acquisition allowance ends the attempt, relock set
    start_case("fast_part_no_monitor", 1.30);
    monitor_off = 1;
    write_register(3'd0, 8'h21);
    check_end_band_failure(0, 0, 1);

    // band 0 at 888 MHz at vmid (count 76) reaches 750 MHz only near the bottom of the window
    start_case("fast_end_band_low_vctrl", 1.0);
    shape_band(0, 888e6, 750e6, 0.60);
    write_register(3'd0, 8'h21);
    check_end_band_lock(0, 0.60);

    // band 0 at ff and -40 C: 888 MHz at vmid, 750 MHz at 0.67 V
    start_case("fast_end_band_ff", 1.0);
    shape_band(0, 888e6, 750e6, 0.67);
    write_register(3'd0, 8'h21);
    check_end_band_lock(0, 0.67);

    start_case("fast_end_band_edge", 1.0);
    shape_band(0, 860e6, 750e6, 0.575);
    write_register(3'd0, 8'h21);
    check_end_band_lock(0, 0.575);

    // band 7 at 875 MHz at vmid (count 56) reaches 1000 MHz only near the top of the window
    start_case("slow_end_band_high_vctrl", 1.0);
    shape_band(7, 875e6, 1000e6, 1.10);
    check_end_band_lock(7, 1.10);

    start_case("slow_end_band_edge", 1.0);
    shape_band(7, 900e6, 1000e6, 1.125);
    check_end_band_lock(7, 1.125);

    // band 7 about 4 % slow at vmid, inside its span
    start_case("end_band_in_span", 0.786);
    wait_for_lock(940, seen);
    check(seen, "locked");
    check(!cal_fail, "no cal_fail");
    check(band == 3'd7, $sformatf("band %0d", band));
    check(end_trial_seen, "end band tried in the loop");
    check(vctrl > VMID && vctrl < MONITOR_HIGH, $sformatf("vctrl %0.3f V inside the window", vctrl));

    // band 4 reaches 1000 MHz only at 1.17 V, above the monitor: exact counts, but never locked
    start_case("lock_point_above_monitor", 1.0);
    write_register(3'd1, 8'h04);
    write_register(3'd0, 8'h35);
    shape_band(4, 940e6, 1000e6, 1.17);
    wait_cycles(2500);
    check(lock_rises == 0 && !locked, $sformatf("never locked (%0d rises)", lock_rises));
    check(hold_releases >= 2 && $abs(vctrl - 1.17) < 0.02 && vctrl_high,
          $sformatf("vctrl %0.3f V with vctrl_high, %0d acquisitions", vctrl, hold_releases));
    read_register(3'd2, data);
    check(!data[3] && !data[0], $sformatf("status 0x%02h", data));

    start_case("fb_stopped_in_search", 1.0);
    wait_for_step(STEP_SECOND_WINDOW, 400, seen);
    @(posedge fb_p);
    fb_stop = 1;
    stop_time = $realtime;
    for (int k = 0; k < 200 && !cal_fail; k++) @(posedge bench_clk);
    check(cal_fail, "cal_fail");
    check(cal_fail && ($realtime - stop_time) / REF_PERIOD <= 2 * 16 + 4,
          $sformatf("cal_fail %0.0f cycles after fb_clk stopped", ($realtime - stop_time) / REF_PERIOD));
    wait_cycles(100);
    check(!locked && hold, "no lock, hold asserted");

    start_case("fb_stopped_in_calibration", 1.0);
    wait_for_step(STEP_CALIBRATION, 600, seen);
    wait_cycles(HOLD_SETTLE_CYCLES + 10);
    fb_stop = 1;
    stop_time = $realtime;
    for (int k = 0; k < 300 && !cal_fail; k++) @(posedge bench_clk);
    check(cal_fail && ($realtime - stop_time) / REF_PERIOD <= 2 * 64,
          $sformatf("cal_fail %0.0f cycles after fb_clk stopped", ($realtime - stop_time) / REF_PERIOD));
    wait_cycles(2);
    check(!locked && hold && hold_level == 2'b00, "no lock, hold at vmid");

    start_case("ratio_write_locked", 1.0);
    write_register(3'd0, 8'h23);
    wait_for_lock(940, seen);
    check(seen && band == nearest_band(2'd1), $sformatf("locked at ratio 14 in band %0d", band));
    band_before = band;
    clear_monitors();
    write_register(3'd0, 8'h25);
    check_new_search("ratio write");
    check(band == nearest_band(2'd2) && band != band_before, $sformatf("band %0d at ratio 16", band));
    check(ratio == 2'd2, "ratio output 16");
    check_gain();

    // restart written while locked, with the ratio unchanged
    start_case("restart_locked", 1.0);
    wait_for_lock(940, seen);
    check(seen, "locked");
    clear_monitors();
    write_register(3'd0, 8'h2d);
    check_new_search("restart");
    check(band == nearest_band(2'd2), $sformatf("band %0d", band));
    read_register(3'd0, data);
    check(data == 8'h25, $sformatf("control 0x%02h, restart cleared", data));

    // the part slows by 8 %, beyond what band 5 can follow inside the window
    start_case("vctrl_out_relock_off", 1.0);
    write_register(3'd0, 8'h05);
    wait_for_lock(940, seen);
    check(seen, "locked");
    band_before = band;
    opens_before = search_windows;
    drift = 0.92;
    wait_for_loss(300, taken);
    check(taken >= 0, "lock lost");
    check(vctrl_high, "vctrl_high reported");
    wait_cycles(300);
    check(!locked, "stays unlocked");
    check(!hold && band == band_before && search_windows == opens_before, "no new search");
    read_register(3'd2, data);
    check(data[3], $sformatf("lost lock sticky (status 0x%02h)", data));

    // railed at the band top with 0.5, 2 and 7 % of frequency error
    foreach (target_top_errors[k]) begin
      drift = 1.0;
      wait_for_lock(600, seen);
      check(seen, "relocked once the part recovers");
      target_top = band_frequency[band] + band_gain[band] * (RAIL_HIGH - VMID);
      drift = 1e9 * (1.0 - target_top_errors[k]) / target_top;
      wait_for_loss(600, taken);
      check(taken >= 0, $sformatf("lock lost with the band top %0.1f %% below target", 100.0 * target_top_errors[k]));
    end

    start_case("vctrl_out_relock_on", 1.0);
    wait_for_lock(940, seen);
    check(seen, "locked");
    band_before = band;
    clear_monitors();
    drift = 0.92;
    wait_for_loss(300, taken);
    check(taken >= 0, "lock lost");
    wait_for_lock(900, seen);
    check(seen, "locked again");
    check(search_windows >= 3, $sformatf("new search of %0d windows", search_windows));
    check_calibration_sequence();
    check(band == nearest_band(2'd2) && band != band_before, $sformatf("band %0d after drift", band));
    read_register(3'd2, data);
    check(data[3], "lost lock sticky");

    // vctrl_low for four cycles while the counts stay exact
    start_case("vctrl_low_locked", 1.0);
    wait_for_lock(940, seen);
    check(seen, "locked");
    force_low = 1;
    wait_cycles(4);
    force_low = 0;
    check(!locked, "vctrl_low loses lock");
    read_register(3'd2, data);
    check(data[3] && !data[0], $sformatf("lost lock sticky set (0x%02h)", data));

    start_case("reference_stopped", 1.0);
    wait_for_lock(940, seen);
    check(seen, "locked");
    band_before = band;
    code_before = gain;
    opens_before = search_windows;
    @(negedge ref_clk);
    ref_running = 0;
    stop_time = $realtime + REF_PERIOD / 2;
    for (int k = 0; k < 20 && locked; k++) @(posedge bench_clk);
    check(!locked && $realtime - stop_time <= 100.0, $sformatf("locked low %0.1f ns after the first missing edge", $realtime - stop_time));
    check(hold, "hold asserted");
    for (int k = 0; k < 125; k++) begin
      @(posedge bench_clk);
      if (!hold || locked) break;
    end
    check(hold && !locked, "hold held and locked low for 2 us without reference");
    settle_cycles = 0;
    ref_running = 1;
    wait_for_lock(600, seen);
    check(seen, "relocked after the reference returns");
    check(settle_cycles == 64, $sformatf("bias wait again, settle high for %0d cycles", settle_cycles));
    check(band == band_before && gain == code_before && search_windows == opens_before, "band and gain kept, no new search");
    read_register(3'd2, data);
    check(data[4] && !data[3], $sformatf("reference lost sticky (status 0x%02h)", data));
    write_register(3'd2, 8'h10);
    read_register(3'd2, data);
    check(!data[4], "reference lost cleared by writing 1");

    // reference away for 1 us in each step of the sequence
    foreach (drop_steps[k]) begin
      drop_step = drop_steps[k];
      start_case($sformatf("reference_dropped_in_%s", drop_step.name()), 1.0);
      if (drop_steps[k] == STEP_CALIBRATION) set_gain(nearest_band(2'd2), 2'd2, 10e6);
      wait_for_step(drop_steps[k], 940, seen);
      wait_cycles(drop_delays[k]);
      band_before = band;
      code_before = gain;
      drop_reference(60);
      wait_for_lock(940, seen);
      check(seen && settle_run == 64, $sformatf("locked after a bias wait of %0d cycles", settle_run));
      if (drop_steps[k] == STEP_ACQUISITION || drop_steps[k] == STEP_LOCK) begin
        check(search_windows == 0 && calibration_windows == 0 && band == band_before && gain == code_before,
              $sformatf("band %0d and gain %0d kept, no search", band, gain));
      end else begin
        check(search_windows >= 3 && search_count_errors == 0, $sformatf("new search of %0d windows", search_windows));
        check_calibration_sequence();
        check_gain();
      end
      check(hold_releases == 1 && div_rst_pulses == 1 && !cal_fail, "one acquisition");
    end

    // ratio written during the bias wait after the reference returns
    start_case("ratio_write_in_recovery", 1.0);
    wait_for_lock(940, seen);
    check(seen, "locked at ratio 16");
    drop_reference(60);
    wait_for_step(STEP_BIAS, 20, seen);
    wait_cycles(10);
    write_register(3'd0, 8'h23);
    wait_for_lock(940, seen);
    check(seen && settle_run == 64, $sformatf("locked after a bias wait of %0d cycles", settle_run));
    check(search_windows >= 3 && calibration_windows == 2, $sformatf("new search of %0d windows", search_windows));
    check(ratio == 2'd1 && band == nearest_band(2'd1), $sformatf("band %0d at ratio 14", band));
    check_gain();

    // fb_clk reaches the logic half a cycle after fb_p: the loop locks, the logic sees exact counts at the wrong phase
    start_case("half_cycle_off", 1.0);
    fb_skew = REF_PERIOD / 2;
    wait_for_lock(1250, seen);
    check(!seen, "no lock reported in 20 us");
    check(div_rst_pulses >= 2, $sformatf("acquisition restarted (%0d divider restarts)", div_rst_pulses));
    check($abs(fb_phase - corrector_delay) < 0.5 && $abs(last_error) < 0.1,
          $sformatf("model locked with fb_p %0.2f ns after ref_clk", fb_phase));

    // the same false lock on an end band: the restarts share one acquisition allowance
    start_case("half_cycle_off_end_band", 1.0);
    shape_band(0, 888e6, 750e6, 0.60);
    fb_skew = REF_PERIOD / 2;
    write_register(3'd0, 8'h21);
    for (int k = 0; k < 2500 && !cal_fail; k++) @(posedge bench_clk);
    wait_cycles(2);
    check(cal_fail && !locked && hold && band == 3'd0, $sformatf("cal_fail with band %0d kept", band));
    check(end_trial_seen && div_rst_pulses >= 2, $sformatf("acquisition restarted (%0d divider restarts)", div_rst_pulses));
    check(!cal_fail_low && !cal_fail_high, "no monitor report");
    check(cal_fail_cycle - first_hold_fall_cycle > 64 * 16 && cal_fail_cycle - first_hold_fall_cycle < 64 * 24,
          $sformatf("cal_fail %0d cycles after the first hold release", cal_fail_cycle - first_hold_fall_cycle));
    opens_before = hold_releases;
    wait_cycles(2000);
    check(cal_fail && hold && hold_releases == opens_before, $sformatf("no retry in 32 us (%0d hold releases)", hold_releases));

    // a part 3.5 % fast with a quick divider: fb_p leads ref_clk slightly after the restart
    start_case("early_feedback", 1.03);
    divider_delay = 0.2;
    check_cold_start(2'd2);

    // corrector and divider delays at both ends, ratio 12
    foreach (corrector_delays[k]) begin
      start_case($sformatf("delays_%0.1f_%0.1f", corrector_delays[k], divider_delays[k]), 1.0);
      corrector_delay = corrector_delays[k];
      divider_delay = divider_delays[k];
      write_register(3'd0, 8'h21);
      check_cold_start(2'd0);
    end

    // fb_clk held from the logic only, so the loop and vctrl stay put
    start_case("wrong_windows", 1.0);
    write_register(3'd0, 8'h05);
    wait_for_lock(940, seen);
    check(seen, "locked");
    lock_losses = 0;
    wait_for_step(STEP_LAUNCH, 40, seen);
    wait_cycles(4);
    fb_gate = 1;
    wait_cycles(3);
    fb_gate = 0;
    wait_cycles(100);
    check(lock_losses == 0 && locked, "one short window keeps lock");
    read_register(3'd3, data);
    check(data == 8'd16, $sformatf("count %0d after it", data));
    wait_cycles(1);
    wait_for_step(STEP_LAUNCH, 40, seen);
    wait_cycles(4);
    fb_gate = 1;
    wait_cycles(100);
    fb_gate = 0;
    wait_cycles(2);
    check(lock_losses == 1, "two wrong windows lose lock");
    check(!vctrl_low && !vctrl_high, "vctrl inside the window throughout");
    wait_for_lock(800, seen);
    check(seen && search_windows == 4 && calibration_windows == 2, "locked again without a search, relock off");

    start_case("phase_sweep", 1.0);
    wait_for_lock(940, seen);
    check(seen, "locked");
    lock_losses = 0;
    for (int step = 0; step <= 16; step++) begin
      fb_skew = step * REF_PERIOD / 16;
      wait_cycles(80);
    end
    fb_skew = 0.0;
    wait_cycles(80);
    check(lock_losses == 0 && locked, $sformatf("no loss over 17 fb_clk phases (%0d losses)", lock_losses));
    read_register(3'd2, data);
    check(!data[3], "lost lock sticky clear");

    start_case("preset_band", 1.0);
    write_register(3'd1, 8'h05);
    write_register(3'd4, 8'h0b);
    write_register(3'd0, 8'h3d);
    wait_for_lock(300, seen);
    check(seen, $sformatf("lock after reset release (%0.2f us)", seen ? (lock_time - reset_release) / 1000.0 : 0.0));
    check(search_windows == 0 && calibration_windows == 0, "no search, no calibration");
    check(band == 3'd5 && gain == 5'd11, $sformatf("preset band %0d, manual code %0d", band, gain));
    read_register(3'd1, data);
    check(data == 8'h05, $sformatf("band reads 0x%02h", data));
    read_register(3'd4, data);
    check(data == 8'h0b, $sformatf("gain reads 0x%02h", data));
    check(settle_cycles == 64, $sformatf("bias wait kept, settle high for %0d reference cycles", settle_cycles));
    check(hold_fall_cycle >= 64 && hold_fall_cycle <= 76, $sformatf("hold released at cycle %0d", hold_fall_cycle));
    read_register(3'd0, data);
    check(data == 8'h35, $sformatf("control 0x%02h, restart cleared", data));
    force_high = 1;
    wait_cycles(4);
    force_high = 0;
    check(!locked, "vctrl_high loses lock");
    wait_for_lock(300, seen);
    check(seen && search_windows == 0 && band == 3'd5, "relocked in the manual band without a search");
    write_register(3'd4, 8'h1e);
    wait_cycles(2);
    read_register(3'd4, data);
    check(gain == 5'd30 && data == 8'h1e, $sformatf("new manual code %0d, reads 0x%02h", gain, data));

    start_case("registers", 1.0);
    read_register(3'd0, data);
    check(data == 8'h25, $sformatf("control resets to 0x%02h", data));
    read_register(3'd1, data);
    check(data == 8'h04, $sformatf("band resets to 0x%02h", data));
    read_register(3'd2, data);
    check(data == 8'h00, $sformatf("status resets to 0x%02h", data));
    read_register(3'd3, data);
    check(data == 8'h00, $sformatf("count resets to 0x%02h", data));
    read_register(3'd4, data);
    check(data == 8'd24 && gain == 5'd24, $sformatf("gain resets to 0x%02h", data));
    read_register(3'd5, data);
    check(data == 8'h00, $sformatf("gain count resets to 0x%02h", data));
    for (int address = 6; address < 8; address++) begin
      write_register(address[2:0], 8'hff);
      read_register(address[2:0], data);
      check(data == 8'h00, $sformatf("address %0d reads 0x%02h", address, data));
    end
    wait_for_lock(940, seen);
    check(seen, "locked");
    read_register(3'd3, data);
    check(data == 8'd16, $sformatf("count %0d in lock", data));
    code_before = gain;
    write_register(3'd4, 8'h03);
    read_register(3'd4, data);
    check(data[4:0] == code_before && gain == code_before && code_before != 5'd3, "gain reads the calibrated code, not the manual value");
    write_register(3'd2, 8'h07);
    read_register(3'd2, data);
    check(data == 8'h03, $sformatf("locked and done not cleared by a write (0x%02h)", data));
    write_register(3'd0, 8'h05);
    read_register(3'd0, data);
    check(data == 8'h05, $sformatf("relock cleared (0x%02h)", data));
    write_register(3'd1, 8'h02);
    read_register(3'd1, data);
    check(data[2:0] == band && band != 3'd2, "band reads the selected band, not the manual value");
    force_high = 1;
    wait_cycles(4);
    force_high = 0;
    read_register(3'd2, data);
    check(data[3] && !data[0], $sformatf("lost lock sticky set (0x%02h)", data));
    write_register(3'd2, 8'h00);
    read_register(3'd2, data);
    check(data[3], "writing 0 leaves the sticky bit");
    write_register(3'd2, 8'h08);
    read_register(3'd2, data);
    check(!data[3], "writing 1 clears it");
    write_register(3'd0, 8'h15);
    wait_cycles(2);
    check(band == 3'd2 && gain == 5'd3, "manual band and code drive the outputs");
    read_register(3'd1, data);
    check(data == 8'h02, $sformatf("manual band reads 0x%02h", data));
    read_register(3'd4, data);
    check(data == 8'h03, $sformatf("manual code reads 0x%02h", data));
    write_register(3'd0, 8'h04);
    wait_cycles(2);
    check(!enable && hold && div_rst && !locked, "enable cleared turns the loop off");
    write_register(3'd0, 8'h0d);
    read_register(3'd0, data);
    check(data == 8'h05, $sformatf("restart reads back 0 (0x%02h)", data));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
