// Cutoff of aaf_model at every trim code: vvp aaf_model.vvp +params=PATH
`timescale 1ns / 1ps

module aaf_model_tb;

    parameter real dt = 1e-9;
    parameter real vcm_level = 0.9;
    parameter real amplitude = 0.01;
    parameter real lowest_frequency = 50e3;
    parameter real highest_frequency = 20e6;
    parameter real settle_tolerance = 1e-6;
    parameter real frequency_tolerance = 1e-4;
    parameter int  window_min_steps = 200;
    parameter int  window_limit = 100;
    parameter int  search_limit = 60;

    localparam real pi = 3.14159265358979323846;
    localparam real cutoff_db = -3.0103;

    // model
    logic       clk = 1'b0;
    logic       rst = 1'b0;
    logic [4:0] code = '0;
    real        vin = vcm_level;
    real        vout;
    real        vcm = vcm_level;
    real        step_time = dt;
    logic       load = 1'b0;
    logic [4:0] load_code = '0;
    real        load_g_a = 0.0;
    real        load_g_b = 0.0;
    real        load_tau_a = 0.0;
    real        load_tau_b = 0.0;
    real        load_go_a = 0.0;
    real        load_go_b = 0.0;
    real        load_c_n1 = 0.0;
    real        load_c_vout = 0.0;
    real        load_c_bridge = 0.0;

    aaf_model model (
        .clk         (clk),
        .rst         (rst),
        .code        (code),
        .vin         (vin),
        .vout        (vout),
        .dt          (step_time),
        .vcm         (vcm),
        .load        (load),
        .load_code   (load_code),
        .load_g_a    (load_g_a),
        .load_g_b    (load_g_b),
        .load_tau_a  (load_tau_a),
        .load_tau_b  (load_tau_b),
        .load_go_a   (load_go_a),
        .load_go_b   (load_go_b),
        .load_c_n1   (load_c_n1),
        .load_c_vout (load_c_vout),
        .load_c_bridge (load_c_bridge)
    );

    // table as read from the file
    real g_a [32];
    real g_b [32];
    real tau_a [32];
    real tau_b [32];
    real go_a [32];
    real go_b [32];
    real c_n1 [32];
    real c_vout [32];
    real c_bridge [32];

    task clock_edge;
        #0.5 clk = 1'b1;
        #0.5 clk = 1'b0;
    endtask

    // parameter file

    function bit finite(input real value);
        return (value - value) == 0.0;
    endfunction

    function real absolute(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task check_value(input int row, input string name, input real value, input bit may_be_zero);
        if (!finite(value))
            $fatal(1, "row %0d: %s is not finite", row, name);
        if (may_be_zero && value < 0.0)
            $fatal(1, "row %0d: %s = %g must be >= 0", row, name, value);
        if (!may_be_zero && value <= 0.0)
            $fatal(1, "row %0d: %s = %g must be > 0", row, name, value);
    endtask

    // Each of the 32 lines must hold exactly ten numbers, and only
    // whitespace may follow the last one.
    task read_params(input string path);
        int    file;
        int    count;
        string line;
        string extra;
        real   values [10];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open parameter file %s", path);

        for (int row = 0; row < 32; row++) begin
            if ($fgets(line, file) == 0)
                $fatal(1, "%s has %0d rows, 32 expected", path, row);
            count = $sscanf(line, "%g %g %g %g %g %g %g %g %g %g %s", values[0], values[1],
                            values[2], values[3], values[4], values[5], values[6], values[7],
                            values[8], values[9], extra);
            if (count != 10)
                $fatal(1, "%s row %0d does not read as ten numbers: %s", path, row, line);
            if (values[0] != row)
                $fatal(1, "%s row %0d holds code %g", path, row, values[0]);

            check_value(row, "g_a", values[1], 1'b0);
            check_value(row, "g_b", values[2], 1'b0);
            check_value(row, "tau_a", values[3], 1'b1);
            check_value(row, "tau_b", values[4], 1'b1);
            check_value(row, "go_a", values[5], 1'b1);
            check_value(row, "go_b", values[6], 1'b1);
            check_value(row, "c_n1", values[7], 1'b0);
            check_value(row, "c_vout", values[8], 1'b0);
            check_value(row, "c_bridge", values[9], 1'b1);

            g_a[row]    = values[1];
            g_b[row]    = values[2];
            tau_a[row]  = values[3];
            tau_b[row]  = values[4];
            go_a[row]   = values[5];
            go_b[row]   = values[6];
            c_n1[row]   = values[7];
            c_vout[row] = values[8];
            c_bridge[row] = values[9];
        end

        while ($fgets(line, file) != 0)
            if ($sscanf(line, "%s", extra) == 1)
                $fatal(1, "%s has more than 32 rows", path);
        $fclose(file);
    endtask

    task load_table;
        load = 1'b1;
        for (int row = 0; row < 32; row++) begin
            load_code   = 5'(row);
            load_g_a    = g_a[row];
            load_g_b    = g_b[row];
            load_tau_a  = tau_a[row];
            load_tau_b  = tau_b[row];
            load_go_a   = go_a[row];
            load_go_b   = go_b[row];
            load_c_n1   = c_n1[row];
            load_c_vout = c_vout[row];
            load_c_bridge = c_bridge[row];
            clock_edge();
        end
        load = 1'b0;
    endtask

    // Gain of the continuous-time circuit. With A and B the lagged transconductances,
    // y1 = go_a + s c_n1, y2 = go_b + s c_vout and b = s c_bridge,
    //   H = A (B + b) / ((y1 + b) (y2 + b + B) + (A - b) (B + b)).
    function real circuit_gain(input int row, input real frequency);
        real omega, scale;
        real a_re, a_im, b_re, b_im, bridge;
        real u_re, u_im, v_re, v_im, w_re, w_im, x_re, x_im;
        real n_re, n_im, d_re, d_im;

        omega = 2.0 * pi * frequency;
        scale = 1.0 / (1.0 + (omega * tau_a[row]) ** 2);
        a_re  = g_a[row] * scale;
        a_im  = -g_a[row] * omega * tau_a[row] * scale;
        scale = 1.0 / (1.0 + (omega * tau_b[row]) ** 2);
        b_re  = g_b[row] * scale;
        b_im  = -g_b[row] * omega * tau_b[row] * scale;
        bridge = omega * c_bridge[row];

        // u = y1 + b, v = y2 + b + B, w = A - b, x = B + b
        u_re = go_a[row];
        u_im = omega * c_n1[row] + bridge;
        v_re = go_b[row] + b_re;
        v_im = omega * c_vout[row] + bridge + b_im;
        w_re = a_re;
        w_im = a_im - bridge;
        x_re = b_re;
        x_im = b_im + bridge;

        n_re = a_re * x_re - a_im * x_im;
        n_im = a_re * x_im + a_im * x_re;
        d_re = u_re * v_re - u_im * v_im + w_re * x_re - w_im * x_im;
        d_im = u_re * v_im + u_im * v_re + w_re * x_im + w_im * x_re;
        return $sqrt((n_re * n_re + n_im * n_im) / (d_re * d_re + d_im * d_im));
    endfunction

    // -3 dB point of circuit_gain by bisection
    function real circuit_cutoff(input int row);
        real target, low, high, middle;

        target = circuit_gain(row, 0.0) * 10.0 ** (cutoff_db / 20.0);
        if (circuit_gain(row, lowest_frequency) <= target
                || circuit_gain(row, highest_frequency) > target)
            $fatal(1, "code %0d: the circuit has no -3 dB crossing from %g to %g Hz", row,
                   lowest_frequency, highest_frequency);
        low = $ln(lowest_frequency);
        high = $ln(highest_frequency);
        repeat (60) begin
            middle = 0.5 * (low + high);
            if (circuit_gain(row, $exp(middle)) > target)
                low = middle;
            else
                high = middle;
        end
        return $exp(0.5 * (low + high));
    endfunction

    // runs

    real expected_cutoff;

    task reset_model;
        rst = 1'b1;
        vin = vcm_level;
        clock_edge();
        rst = 1'b0;
    endtask

    // Half a period of the test frequency, and never shorter than half a
    // period at the expected cutoff, so that two windows agree only once the
    // filter's own ringing has died away.
    function int window_steps(input real frequency);
        real steps;

        steps = $ceil(0.5 / ((frequency < expected_cutoff ? frequency : expected_cutoff) * dt));
        return steps > window_min_steps ? int'(steps) : window_min_steps;
    endfunction

    // Mean of vout over consecutive windows after a small input step
    task dc_gain(output real gain);
        int  steps;
        real sum, mean, last_mean;

        steps = window_steps(expected_cutoff);
        reset_model();
        last_mean = 0.0;
        for (int window = 0; window < window_limit; window++) begin
            sum = 0.0;
            repeat (steps) begin
                vin = vcm_level + amplitude;
                clock_edge();
                sum += vout - vcm_level;
            end
            mean = sum / steps;
            if (window > 0 && absolute(mean - last_mean) <= settle_tolerance * absolute(mean)) begin
                gain = mean / amplitude;
                if (!finite(gain) || gain <= 0.0)
                    $fatal(1, "code %0d: DC gain is %g", code, gain);
                return;
            end
            last_mean = mean;
        end
        $fatal(1, "code %0d: DC response has not settled after %0d windows", code, window_limit);
    endtask

    // Sum of exp(j k phi) over k = first .. first + count - 1
    task phasor_sum(input real phi, input int first, input int count, output real re,
                    output real im);
        real middle, dirichlet;

        middle = first + 0.5 * (count - 1);
        dirichlet = $sin(0.5 * count * phi) / $sin(0.5 * phi);
        re = $cos(middle * phi) * dirichlet;
        im = $sin(middle * phi) * dirichlet;
    endtask

    // Least-squares fit of a + b cos(wt) + c sin(wt) over consecutive windows,
    // until two windows agree. Only the sums with vout are accumulated per
    // step, because the others have a closed form.
    task sine_gain(input real frequency, output real gain);
        int  steps, first;
        real theta, cosine, sine, y;
        real n, sc, ss, scc, scs, sss, sy, syc, sys, re2, im2;
        real determinant, b, c, last_b, last_c;

        theta = 2.0 * pi * frequency * dt;
        steps = window_steps(frequency);
        reset_model();
        first = 1;
        last_b = 0.0;
        last_c = 0.0;
        for (int window = 0; window < window_limit; window++) begin
            sy = 0.0;
            syc = 0.0;
            sys = 0.0;
            for (int sample = first; sample < first + steps; sample++) begin
                cosine = $cos(theta * sample);
                sine = $sin(theta * sample);
                vin = vcm_level + amplitude * sine;
                clock_edge();
                y = vout - vcm_level;
                sy += y;
                syc += y * cosine;
                sys += y * sine;
            end

            n = steps;
            phasor_sum(theta, first, steps, sc, ss);
            phasor_sum(2.0 * theta, first, steps, re2, im2);
            scc = 0.5 * (n + re2);
            sss = 0.5 * (n - re2);
            scs = 0.5 * im2;

            // normal equations by Cramer's rule
            determinant = n * (scc * sss - scs * scs) - sc * (sc * sss - scs * ss)
                          + ss * (sc * scs - scc * ss);
            b = (n * (syc * sss - scs * sys) - sy * (sc * sss - scs * ss)
                 + ss * (sc * sys - syc * ss)) / determinant;
            c = (n * (scc * sys - syc * scs) - sc * (sc * sys - syc * ss)
                 + sy * (sc * scs - scc * ss)) / determinant;

            if (window > 0 && $hypot(b - last_b, c - last_c) <= settle_tolerance * $hypot(b, c)) begin
                gain = $hypot(b, c) / amplitude;
                return;
            end
            last_b = b;
            last_c = c;
            first += steps;
        end
        $fatal(1, "code %0d: response at %g Hz has not settled after %0d windows", code,
               frequency, window_limit);
    endtask

    // dB above the -3 dB level at ln(frequency) = x
    task excess_db(input real x, input real reference, output real excess);
        real gain;

        sine_gain($exp(x), gain);
        if (!finite(gain) || gain <= 0.0)
            $fatal(1, "code %0d: gain at %g Hz is %g", code, $exp(x), gain);
        excess = 20.0 * $log10(gain / reference) - cutoff_db;
    endtask

    // cutoff search

    // The bracket starts narrower than the tolerance around the cutoff of the
    // continuous-time circuit, so a model that agrees with it needs two runs.
    // Otherwise the bracket widens fourfold per run towards the crossing, up
    // to the ends of the range, and Illinois regula falsi in ln(frequency)
    // closes it again.
    task find_cutoff(output real cutoff);
        real reference, tolerance, span, lower_limit, upper_limit;
        real low, high, low_excess, high_excess, low_weight, high_weight, x, excess;
        int  side;

        expected_cutoff = circuit_cutoff(int'(code));
        dc_gain(reference);

        // bracket
        tolerance = $ln(1.0 + frequency_tolerance);
        span = 0.25 * tolerance;
        lower_limit = $ln(lowest_frequency);
        upper_limit = $ln(highest_frequency);
        x = $ln(expected_cutoff);
        low = x - span > lower_limit ? x - span : lower_limit;
        high = x + span < upper_limit ? x + span : upper_limit;
        excess_db(low, reference, low_excess);
        excess_db(high, reference, high_excess);
        while (low_excess <= 0.0 || high_excess > 0.0) begin
            span *= 4.0;
            if (low_excess <= 0.0) begin
                if (low <= lower_limit)
                    $fatal(1, "code %0d: no -3 dB crossing above %g Hz", code, lowest_frequency);
                high = low;
                high_excess = low_excess;
                low = low - span > lower_limit ? low - span : lower_limit;
                excess_db(low, reference, low_excess);
            end else begin
                if (high >= upper_limit)
                    $fatal(1, "code %0d: no -3 dB crossing below %g Hz", code, highest_frequency);
                low = high;
                low_excess = high_excess;
                high = high + span < upper_limit ? high + span : upper_limit;
                excess_db(high, reference, high_excess);
            end
        end

        // Illinois
        low_weight = 1.0;
        high_weight = 1.0;
        side = 0;
        for (int iteration = 0; high - low > tolerance; iteration++) begin
            if (iteration == search_limit)
                $fatal(1, "code %0d: cutoff search has not converged", code);
            x = high - high_weight * high_excess * (high - low)
                       / (high_weight * high_excess - low_weight * low_excess);
            excess_db(x, reference, excess);
            if (excess > 0.0) begin
                low = x;
                low_excess = excess;
                low_weight = 1.0;
                high_weight = side < 0 ? 0.5 * high_weight : 1.0;
                side = -1;
            end else begin
                high = x;
                high_excess = excess;
                high_weight = 1.0;
                low_weight = side > 0 ? 0.5 * low_weight : 1.0;
                side = 1;
            end
        end

        cutoff = $exp(high - high_excess * (high - low) / (high_excess - low_excess));
    endtask

    initial begin
        string path;
        real   cutoff;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no parameter file, give +params=PATH");
        read_params(path);
        load_table();

        for (int index = 0; index < 32; index++) begin
            code = 5'(index);
            find_cutoff(cutoff);
            $display("RESULT fc_code%0d %.9e", index, cutoff);
        end
        $display("RESULT done 1");
        $finish(0);
    end

endmodule
