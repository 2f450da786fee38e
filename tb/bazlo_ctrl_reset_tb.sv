`timescale 1ns / 1ps

module bazlo_ctrl_reset_tb;

  logic ref_clk = 0;
  logic fb_clk = 0;
  logic fb_fast = 0;
  logic rst_n = 1;
  logic vctrl_low;
  logic vctrl_high;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic reg_write;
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

  wire [30:0] outputs = {reg_rdata, enable, settle, hold, div_rst, ratio, band, gain, hold_level, locked, cal_fail};
  localparam logic [30:0] RESET_VALUES = {8'h00, 1'b0, 1'b0, 1'b1, 1'b1, 2'd2, 3'd4, 5'd24, 2'b00, 1'b0, 1'b0};

  int unknown_outputs = 0;
  int failures = 0;
  bit ref_running = 0;
  bit fb_running = 0;

  always #8 if (ref_running) ref_clk = !ref_clk;
  always #7.3 if (fb_running) fb_clk = !fb_clk;
  always #3.65 if (fb_running) fb_fast = !fb_fast;

  task automatic check_outputs(input string when);
    int unknown;
    unknown = 0;
    for (int k = 0; k < $bits(outputs); k++)
      if ($isunknown(outputs[k])) unknown++;
    unknown_outputs += unknown;
    if (unknown == 0 && outputs == RESET_VALUES) $display("PASS reset: %s", when);
    else begin
      $display("FAIL reset: %s, outputs %b, %0d unknown", when, outputs, unknown);
      failures++;
    end
  endtask

  task automatic idle_inputs;
    vctrl_low = 0;
    vctrl_high = 0;
    reg_addr = 3'd0;
    reg_wdata = 8'd0;
    reg_write = 0;
  endtask

  initial begin
    // no clock has ever run, inputs undriven
    #5 rst_n = 0;
    #1 check_outputs("asserted with ref_clk stopped from power-up");

    ref_running = 1;
    fb_running = 1;
    repeat (10) @(posedge ref_clk);
    #1 check_outputs("held with ref_clk and fb_clk running");

    idle_inputs();
    rst_n = 1;
    repeat (200) @(posedge ref_clk);
    #3 rst_n = 0;
    #0.1 check_outputs("asserted between edges with ref_clk running");

    rst_n = 1;
    repeat (150) @(posedge ref_clk);
    ref_running = 0;
    fb_running = 0;
    #20 rst_n = 0;
    #1 check_outputs("asserted after ref_clk stopped low");

    #20 rst_n = 1;
    #50 check_outputs("released with ref_clk stopped");

    ref_running = 1;
    fb_running = 1;
    repeat (120) @(posedge ref_clk);
    #1 ref_running = 0;
    fb_running = 0;
    #20 rst_n = 0;
    #1 check_outputs("asserted after ref_clk stopped high");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
