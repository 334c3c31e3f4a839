`timescale 1ps/1ps

module counter_tb;

    // ring from near its start voltage (0.1 MHz) to the fast corner's peak (3 MHz)
    localparam int WINDOWS = 500;
    localparam real PERIOD_MIN_PS = 333_000.0;
    localparam real PERIOD_MAX_PS = 10_000_000.0;
    localparam real JITTER = 0.01;
    localparam real LENGTH_MIN = 3.0;
    localparam real LENGTH_MAX = 400.0;
    localparam real OFFSET_MIN_PS = 1.0;
    localparam real OFFSET_MAX_PS = 3000.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        win = 1'b0;
    logic [15:0] count;

    kahtra_counter dut (.clk(clk), .rst_n(rst_n), .win(win), .count(count));

    integer  seed = 7;
    real     period = 588_000.0;
    longint  next_rise;
    int      reference;
    int      checks;
    int      failures;
    int      near_edges;
    int      resets;

    function automatic real uniform();
        return ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    function automatic real log_uniform(real low, real high);
        return low * ((high / low) ** uniform());
    endfunction

    // oscillator, each half period jittered on its own
    initial begin
        longint high_ps;
        longint low_ps;
        forever begin
            high_ps = longint'(0.5 * period * (1.0 + JITTER * (2.0 * uniform() - 1.0)));
            low_ps = longint'(0.5 * period * (1.0 + JITTER * (2.0 * uniform() - 1.0)));
            next_rise = $time + high_ps + low_ps;
            clk = 1'b1;
            #(high_ps) clk = 1'b0;
            #(low_ps);
        end
    end

    // reference edges
    always @(posedge clk)
        if (win)
            reference++;

    // delay from a rising clock edge to the next edge of win or rst_n: a random
    // phase, or a few ps to a few ns either side of the next rising edge
    function automatic longint edge_delay();
        longint to_next;
        longint offset;
        to_next = next_rise - $time;
        if (uniform() < 0.5)
            return 1 + longint'(uniform() * (to_next - 2));
        near_edges++;
        offset = longint'(log_uniform(OFFSET_MIN_PS, OFFSET_MAX_PS));
        return uniform() < 0.5 ? to_next - offset : to_next + offset;
    endfunction

    task automatic check(input string name, input int expected, input int tolerance);
        checks++;
        if ($isunknown(count) || count > expected + tolerance || count + tolerance < expected) begin
            failures++;
            $display("FAIL %s: count %b, expected %0d within %0d", name, count, expected, tolerance);
        end
    endtask

    task automatic pulse_reset(input int window);
        resets++;
        @(posedge clk);
        #(edge_delay()) rst_n = 1'b0;
        #1 check($sformatf("window %0d, reset asserted", window), 0, 0);
        repeat (1 + int'(uniform() * 3)) @(posedge clk);
        #(edge_delay()) rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 check($sformatf("window %0d, reset released", window), 0, 0);
    endtask

    initial begin
        int length;
        int gap;
        int held;

        repeat (3) @(posedge clk);
        #(edge_delay()) rst_n = 1'b1;

        for (int window = 1; window <= WINDOWS; window++) begin
            period = log_uniform(PERIOD_MIN_PS, PERIOD_MAX_PS);
            length = int'(log_uniform(LENGTH_MIN, LENGTH_MAX));
            gap = 4 + int'(uniform() * 8);
            repeat (gap) @(posedge clk);

            // open
            #(edge_delay());
            if (window > 1)
                check($sformatf("window %0d, count held", window - 1), held, 0);
            reference = 0;
            win = 1'b1;

            // close after length rising edges
            repeat (length) @(posedge clk);
            #(edge_delay()) win = 1'b0;

            // the count stops on the second edge after win falls
            repeat (4) @(posedge clk);
            #1 check($sformatf("window %0d, period %0.1f ns, %0d edges", window, period / 1000.0, reference),
                  reference, 1);
            held = count;

            if (uniform() < 0.125) begin
                pulse_reset(window);
                held = 0;
            end
        end

        $display("windows = %0d", WINDOWS);
        $display("resets = %0d", resets);
        $display("near_edges = %0d", near_edges);
        $display("checks = %0d", checks);
        $display("failed_checks = %0d", failures);
        $display("end of test");
        $finish(0);
    end

endmodule
