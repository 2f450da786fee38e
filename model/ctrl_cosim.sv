`timescale 1ps / 1ps

// d_cosim gives one input and one output vector, most significant bit first in the instance
module bazlo_ctrl_cosim (
    input  logic [17:0] in,
    output logic [25:0] out
);
  logic ref_clk, fb_clk, fb_fast, rst_n, vctrl_low, vctrl_high, reg_write;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic enable, settle, hold, div_rst, locked, cal_fail;
  logic [1:0] ratio, hold_level;
  logic [2:0] band;
  logic [4:0] gain;

  assign {ref_clk, fb_clk, fb_fast, rst_n, vctrl_low, vctrl_high, reg_addr, reg_wdata, reg_write} = in;
  assign out = {enable, settle, hold, div_rst, ratio, band, gain, hold_level, locked, cal_fail, reg_rdata};

  bazlo_ctrl ctrl (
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
endmodule
