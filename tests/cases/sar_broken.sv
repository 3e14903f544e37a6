module por_trim_sar (input logic clk;
endmodule
