`timescale 1ns / 1ps

module gain_code_probe;
  logic [9:0] difference;
  logic [4:0] low_code, high_code;
  logic       low_end, high_end;

  bazlo_gain_code #(.TARGET(68)) low (.difference(difference), .code(low_code), .at_end(low_end));
  bazlo_gain_code #(.TARGET(97)) high (.difference(difference), .code(high_code), .at_end(high_end));

  initial begin
    for (int value = 0; value < 1024; value++) begin
      difference = 10'(value);
      #1;
      $display("probe %0d 68 %0d %0d", value, low_code, low_end);
      $display("probe %0d 97 %0d %0d", value, high_code, high_end);
    end
    $finish;
  end
endmodule
