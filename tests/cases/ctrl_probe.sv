`timescale 1ns / 1ps

// stands in for bazlo_ctrl: each output copies one input, so a swapped bit shows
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
  assign hold = fb_fast;
  assign div_rst = rst_n;
  assign ratio = {vctrl_low, vctrl_high};
  assign band = reg_addr;
  assign gain = reg_wdata[7:3];
  assign hold_level = reg_wdata[2:1];
  assign locked = reg_wdata[0];
  assign cal_fail = reg_write;
  assign reg_rdata = {reg_wdata[0], reg_wdata[1], reg_wdata[2], reg_wdata[3],
                      reg_wdata[4], reg_wdata[5], reg_wdata[6], reg_wdata[7]};
endmodule
