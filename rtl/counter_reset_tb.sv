`timescale 1ps/1ps

module counter_reset_tb;

    localparam longint HALF_PERIOD_PS = 294_000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        win = 1'b0;
    logic [15:0] count;
    bit          running = 1'b0;

    kahtra_counter dut (.clk(clk), .rst_n(rst_n), .win(win), .count(count));

    int checks;
    int unknown_bits;

    // oscillator, holding its last level while stopped
    always begin
        #(HALF_PERIOD_PS);
        if (running)
            clk = ~clk;
    end

    task automatic check(input string name);
        int bits;
        bits = 0;
        for (int i = 0; i < 16; i++)
            if (count[i] === 1'bx || count[i] === 1'bz)
                bits++;
        checks++;
        if (bits > 0) begin
            unknown_bits += bits;
            $display("FAIL %s: count %b, %0d unknown bits", name, count, bits);
        end
    endtask

    task automatic rising_edges(input int edges, input string name);
        repeat (edges) begin
            @(posedge clk);
            #1 check(name);
        end
    endtask

    task automatic stop_clock(input logic level);
        wait (clk == level);
        running = 1'b0;
        #(4 * HALF_PERIOD_PS);
    endtask

    initial begin
        // power-up with the clock stopped low
        #(3 * HALF_PERIOD_PS) rst_n = 1'b0;
        #1 check("reset asserted at power-up, clock stopped low");
        #(4 * HALF_PERIOD_PS) check("reset held, clock stopped low");

        // held in reset with the clock running
        running = 1'b1;
        rising_edges(6, "reset held, clock running");

        // released with the clock running
        #(HALF_PERIOD_PS / 2) rst_n = 1'b1;
        rising_edges(6, "reset released, clock running");

        // a window, then reset asserted with the clock running
        #(HALF_PERIOD_PS / 2) win = 1'b1;
        rising_edges(12, "window open");
        win = 1'b0;
        rising_edges(4, "window closed");
        #(HALF_PERIOD_PS / 3) rst_n = 1'b0;
        #1 check("reset asserted, clock running");
        rising_edges(4, "reset held, clock running");

        // asserted inside an open window
        rst_n = 1'b1;
        rising_edges(4, "reset released, clock running");
        win = 1'b1;
        rising_edges(8, "window open");
        #(HALF_PERIOD_PS / 3) rst_n = 1'b0;
        #1 check("reset asserted in a window");
        rising_edges(4, "reset held in a window");
        win = 1'b0;
        rst_n = 1'b1;
        rising_edges(4, "reset released, clock running");

        // asserted and released with the clock stopped high
        win = 1'b1;
        rising_edges(8, "window open");
        win = 1'b0;
        rising_edges(4, "window closed");
        stop_clock(1'b1);
        rst_n = 1'b0;
        #1 check("reset asserted, clock stopped high");
        #(4 * HALF_PERIOD_PS) rst_n = 1'b1;
        #1 check("reset released, clock stopped high");
        #(4 * HALF_PERIOD_PS) check("released, clock stopped high");
        running = 1'b1;
        rising_edges(6, "clock restarted after release");

        // asserted with the clock stopped low, released while it runs
        stop_clock(1'b0);
        rst_n = 1'b0;
        #1 check("reset asserted, clock stopped low");
        running = 1'b1;
        rising_edges(3, "reset held, clock running");
        rst_n = 1'b1;
        rising_edges(6, "reset released, clock running");

        $display("checks = %0d", checks);
        $display("unknown_bits = %0d", unknown_bits);
        $display("end of test");
        $finish(0);
    end

endmodule
