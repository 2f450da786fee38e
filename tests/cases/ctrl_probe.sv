`timescale 1ns / 1ps

// stands in for bazlo_ctrl: each output copies one input, or its inverse where the inputs run out,
// and no input and polarity is used twice, so a swapped bit shows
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
  assign enable = ref_clk;
  assign settle = fb_clk;
  assign hold = rst_n;
  assign div_rst = vctrl_low;
  assign ratio = {vctrl_high, reg_write};
  assign band = reg_addr;
  assign locked = reg_wdata[7];
  assign cal_fail = reg_wdata[0];
  assign reg_rdata = {reg_wdata[6:1], ~reg_addr[1:0]};
  assign gain = ~{ref_clk, fb_clk, fb_fast, rst_n, vctrl_low};
  assign hold_level = {fb_fast, ~vctrl_high};
endmodule
