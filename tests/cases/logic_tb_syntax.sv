`timescale 1ps/1ps

module counter_tb;
    logic clk = 1'b0
endmodule
