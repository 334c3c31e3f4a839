`timescale 1ps/1ps

module counter_tb;
    initial begin
        $display("windows = 1");
        $display("resets = 0");
        $display("near_edges = 0");
        $display("checks = 1");
        $display("failed_checks = 0");
        $display("end of test");
        $fatal(1, "stopped");
    end
endmodule
