`timescale 1ns/1ps

// harvester sine into the model, V_OUT held; averages over whole half-cycles
module kahtra_model_tb #(
    parameter real STEP = 12.5e-9
);

    real vdd, fin, vout_level;
    int  halfcycles;
    real v_h, v_out, v_rail, i_out, i_rail, i_bridge;
    real charge, energy_in, rail_peak, t, t_half, t_from;

    kahtra_model #(.FIT("fit.txt"), .STEP(STEP)) model (
        .v_h(v_h), .v_out(v_out), .v_rail(v_rail),
        .i_out(i_out), .i_rail(i_rail), .i_bridge(i_bridge)
    );

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("fin=%f", fin)
                || !$value$plusargs("vout=%f", vout_level) || !$value$plusargs("halfcycles=%d", halfcycles))
            $fatal(1, "model bench: needs +vdd, +fin, +vout and +halfcycles");
        v_out = vout_level;
        v_h = 0.0;
        t_half = 0.5 / fin;
        t_from = (halfcycles - 1) * t_half;
        charge = 0.0;
        energy_in = 0.0;
        rail_peak = 0.0;

        // the source moves half a STEP ahead of the rail's update
        #(0.5 * STEP * 1e9);
        forever begin
            t = $realtime * 1e-9;
            v_h = vdd * $sin(2.0 * 3.14159265358979 * fin * (t + 0.5 * STEP));
            #(STEP * 1e9);
            if (t >= t_from) begin
                charge += i_out * STEP;
                energy_in += ((v_h < 0.0 ? -v_h : v_h) - 500.0 * i_bridge) * i_bridge * STEP;
                if (v_rail > rail_peak)
                    rail_peak = v_rail;
            end
            if (t + STEP >= halfcycles * t_half - 0.25 * STEP)
                break;
        end

        // last whole half-cycle
        $display("iout_ua = %.6g", 1e6 * charge / t_half);
        $display("pin_uw = %.6g", 1e6 * energy_in / t_half);
        $display("rail_peak_v = %.6g", rail_peak);
        $display("model done");
        $finish;
    end

endmodule
