`timescale 1ns/1ps

module kahtra_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        win,
    output logic [15:0] count
);

    logic [1:0] reset_sync;
    logic       reset_core_n;
    logic [1:0] window_sync;
    logic       window;
    logic       window_last;

    // reset, asserted at once, released on clk
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_core_n = reset_sync[1];

    // window synchroniser
    always_ff @(posedge clk or negedge reset_core_n)
        if (!reset_core_n)
            window_sync <= 2'b00;
        else
            window_sync <= {window_sync[0], win};

    assign window = window_sync[1];

    // every window opening restarts the count from 0, and count holds after it closes
    always_ff @(posedge clk or negedge reset_core_n)
        if (!reset_core_n) begin
            window_last <= 1'b0;
            count       <= 16'd0;
        end else begin
            window_last <= window;
            if (window && !window_last)
                count <= 16'd1;
            else if (window && count != 16'hffff)
                count <= count + 16'd1;
        end

endmodule
