`timescale 1ns/1ps

// Real-number model of the pump fed by the harvester through the bridge. Every
// quantity is a mean over whole clock periods, so the rail has no edge dips.
// The fit file holds the parameters of one corner, as written by model/model.tcl.
module kahtra_model #(
    parameter string FIT = "fit.txt",
    parameter real   STEP = 50e-9
) (
    input  real v_h,
    input  real v_out,
    output real v_rail,
    output real i_out,
    output real i_rail,
    output real i_bridge
);

    localparam real R_SOURCE = 500.0;

    // fitted at the corner
    real v_start;
    real n_off;
    real c_fly;
    real c_rail;
    localparam int RING = 0;
    localparam int QUIESCENT = 1;
    localparam int K = 2;
    localparam int ROWS = 256;
    real table_x[3][ROWS];
    real table_y[3][ROWS];
    int  table_size[3];
    real drop_h[$], drop_i[$], drop_v[$];
    int  drop_rows, drop_cols;
    bit  ring_starts;

    // piecewise-linear lookup in one table, held flat beyond its ends
    function automatic real lookup(int which, real at);
        int n = table_size[which];
        if (at <= table_x[which][0])
            return table_y[which][0];
        for (int i = 1; i < n; i++)
            if (at <= table_x[which][i])
                return table_y[which][i - 1] + (table_y[which][i] - table_y[which][i - 1])
                    * (at - table_x[which][i - 1]) / (table_x[which][i] - table_x[which][i - 1]);
        return table_y[which][n - 1];
    endfunction

    // ring frequency against the rail
    function automatic real f_ring(real v);
        return lookup(RING, v);
    endfunction

    // R_OUT = k(V_RAIL) / (f C)
    function automatic real r_out(real v);
        return lookup(K, v) / (f_ring(v) * c_fly);
    endfunction

    // the lockout stops the clock driver below V_OUT / N_OFF; the ring runs on
    function automatic bit pumping(real v);
        return ring_starts && v > v_start && v >= v_out / n_off;
    endfunction

    // I_OUT = (5 V_RAIL - V_OUT) / R_OUT while the pump runs
    function automatic real i_pump(real v);
        if (!pumping(v))
            return 0.0;
        return (5.0 * v - v_out) / r_out(v);
    endfunction

    // I_Q: the clock driver's own switching, the ring and the mux
    function automatic real i_quiescent(real v);
        if (!ring_starts || v <= v_start)
            return 0.0;
        return lookup(QUIESCENT, v);
    endfunction

    // I_RAIL = 5 I_OUT + I_Q
    function automatic real i_load(real v);
        return 5.0 * i_pump(v) + i_quiescent(v);
    endfunction

    // bridge drop against |v_h| and its current, bilinear in the fitted grid
    function automatic real bridge_drop(real h, real i);
        real row_lo, row_hi, t;
        int r;
        r = 0;
        while (r < drop_rows - 2 && h > drop_h[(r + 1) * drop_cols])
            r++;
        t = (h - drop_h[r * drop_cols]) / (drop_h[(r + 1) * drop_cols] - drop_h[r * drop_cols]);
        t = t < 0.0 ? 0.0 : (t > 1.0 ? 1.0 : t);
        row_lo = column_lookup(r, i);
        row_hi = column_lookup(r + 1, i);
        return row_lo + t * (row_hi - row_lo);
    endfunction

    // one row of the drop grid against current, extended along its last slope
    function automatic real column_lookup(int r, real i);
        int base = r * drop_cols;
        int c;
        c = 0;
        while (c < drop_cols - 2 && i > drop_i[base + c + 1])
            c++;
        return drop_v[base + c] + (drop_v[base + c + 1] - drop_v[base + c])
            * (i - drop_i[base + c]) / (drop_i[base + c + 1] - drop_i[base + c]);
    endfunction

    // V_RAIL = |v_h| - drop - I R_SOURCE while the bridge conducts
    function automatic real v_follow(real h, real i);
        return h - bridge_drop(h, i) - R_SOURCE * i;
    endfunction

    task automatic add_point(int which, real x, real y);
        if (table_size[which] >= ROWS)
            $fatal(1, "model: more than %0d points in a table of %s", ROWS, FIT);
        table_x[which][table_size[which]] = x;
        table_y[which][table_size[which]] = y;
        table_size[which]++;
    endtask

    // fit file
    initial begin
        int fd, n;
        reg [8*16-1:0] key;
        real a, b, c;
        ring_starts = 0;
        table_size[RING] = 0;
        table_size[QUIESCENT] = 0;
        table_size[K] = 0;
        v_start = 0.0;
        n_off = 0.0;
        c_fly = 0.0;
        c_rail = 0.0;
        drop_rows = 0;
        drop_cols = 0;
        fd = $fopen(FIT, "r");
        if (fd == 0)
            $fatal(1, "model: no fit file %s", FIT);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s", key);
            if (n != 1)
                break;
            case (key)
                "v_start":  begin n = $fscanf(fd, "%f\n", v_start); ring_starts = 1; end
                "no_start": n = 1;
                "lockout_off": n = $fscanf(fd, "%f\n", n_off);
                "k":        begin n = $fscanf(fd, "%f %f\n", a, b); add_point(K, a, b); n = n - 1; end
                "c_fly":    n = $fscanf(fd, "%f\n", c_fly);
                "c_rail":   n = $fscanf(fd, "%f\n", c_rail);
                "drop_cols": n = $fscanf(fd, "%d\n", drop_cols);
                "ring":     begin n = $fscanf(fd, "%f %f\n", a, b); add_point(RING, a, b); n = n - 1; end
                "quiescent": begin n = $fscanf(fd, "%f %f\n", a, b); add_point(QUIESCENT, a, b); n = n - 1; end
                "drop":     begin n = $fscanf(fd, "%f %f %f\n", a, b, c); drop_h.push_back(a); drop_i.push_back(b); drop_v.push_back(c); n = n - 2; end
                default:    $fatal(1, "model: unknown key %s in %s", key, FIT);
            endcase
            if (n != 1)
                $fatal(1, "model: garbled value after %s in %s", key, FIT);
        end
        $fclose(fd);
        if (c_rail <= 0.0 || drop_cols < 2 || drop_h.size() % drop_cols != 0)
            $fatal(1, "model: bridge fit missing in %s", FIT);
        drop_rows = drop_h.size() / drop_cols;
        if (ring_starts && (n_off <= 0.0 || c_fly <= 0.0 || table_size[K] < 1
                || table_size[RING] < 2 || table_size[QUIESCENT] < 2))
            $fatal(1, "model: ring fit missing in %s", FIT);
        for (int i = 0; i < table_size[K]; i++)
            if (!(table_y[K][i] > 0.0) || (i > 0 && table_x[K][i] <= table_x[K][i - 1]))
                $fatal(1, "model: k table in %s is not positive and rising in the rail", FIT);
    end

    // backward Euler on C_RAIL: C (V - V_prev) / dt = I_BRIDGE - I_RAIL(V)
    initial begin
        v_rail = 0.0;
        i_bridge = 0.0;
        i_out = 0.0;
        i_rail = 0.0;
        #0;
        forever begin
            #(STEP * 1e9);
            step_rail();
        end
    end

    task automatic step_rail();
        real h, previous, lo, hi, mid, v_hold;
        h = v_h < 0.0 ? -v_h : v_h;
        previous = v_rail;

        // rail held on C_RAIL alone
        lo = -0.5;
        hi = previous + 1.0;
        repeat (36) begin
            mid = 0.5 * (lo + hi);
            if (c_rail * (mid - previous) / STEP + i_load(mid) > 0.0)
                hi = mid;
            else
                lo = mid;
        end
        v_hold = 0.5 * (lo + hi);

        // bridge conducts where the held rail falls below what it can follow
        if (v_hold >= v_follow(h, 0.0)) begin
            v_rail = v_hold;
            i_bridge = 0.0;
        end else begin
            lo = 0.0;
            hi = h / R_SOURCE;
            repeat (36) begin
                mid = 0.5 * (lo + hi);
                if (c_rail * (v_follow(h, mid) - previous) / STEP - mid + i_load(v_follow(h, mid)) > 0.0)
                    lo = mid;
                else
                    hi = mid;
            end
            i_bridge = 0.5 * (lo + hi);
            v_rail = v_follow(h, i_bridge);
        end
        i_out = i_pump(v_rail);
        i_rail = i_load(v_rail);
    endtask

endmodule
