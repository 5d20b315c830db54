// Alotone envelope model

`timescale 1ps/1fs

module alotone #(
    parameter real FC_HZ = 2.0e9,
    parameter int VERSION = 1,
    parameter real F1_HZ = 1.8e9,
    parameter real F2_HZ = 2.2e9,
    parameter string G_TABLE = "",
    parameter real C3_1_RE = 0.0,
    parameter real C3_1_IM = 0.0,
    parameter real C3_2_RE = 0.0,
    parameter real C3_2_IM = 0.0,
    parameter real A_KNEE_V = 0.0,
    parameter real A_SAT_V = 0.0,
    parameter real I0_A = 0.0,
    parameter real K2_A_PER_V2 = 0.0,
    parameter real IOFF_A = 0.0,
    parameter real TSTART_S = 0.0,
    parameter string TRIM_TABLE = "",
    parameter real FIT_HZ = 2.0e9,
    parameter real X_MAX_V = 0.0,
    parameter real P3_RE = 0.0,
    parameter real P3_IM = 0.0,
    parameter real P5_RE = 0.0,
    parameter real P5_IM = 0.0,
    parameter real P7_RE = 0.0,
    parameter real P7_IM = 0.0,
    parameter real P9_RE = 0.0,
    parameter real P9_IM = 0.0,
    parameter real MEM_RE = 0.0,
    parameter real MEM_IM = 0.0,
    parameter real STEP_S = 1.0e-9
) (
    input  real        x_re,
    input  real        x_im,
    input  logic       en,
    input  logic [3:0] trim,
    output real        y_re,
    output real        y_im,
    output real        icc_a
);

    localparam real PI = 3.14159265358979323846;
    localparam real LN100 = 4.60517018598809136804;

    // locate f between F1_HZ and F2_HZ
    function automatic real fraction(input real f);
        if (F2_HZ == F1_HZ)
            return 0.0;
        return (f - F1_HZ) / (F2_HZ - F1_HZ);
    endfunction

    // interpolate one part of c3
    function automatic real c3_part(input real at_f1, input real at_f2, input real f);
        return at_f1 + fraction(f) * (at_f2 - at_f1);
    endfunction

    // compress the output envelope, S(a), with the knee and saturation given
    function automatic real soft_limit(input real a, input real knee, input real sat);
        real span;
        if (a <= knee)
            return a;
        if (sat <= knee)
            return knee;
        span = sat - knee;
        return knee + span * $tanh((a - knee) / span);
    endfunction

    // compute the settled supply current
    function automatic real supply_current(input real in_re, input real in_im);
        return I0_A + K2_A_PER_V2 * (in_re * in_re + in_im * in_im);
    endfunction

    // compute the start-up factor, 0.99 at TSTART_S
    function automatic real startup_factor(input real elapsed_s);
        if (elapsed_s <= 0.0)
            return 0.0;
        return 1.0 - $exp(-elapsed_s * LN100 / TSTART_S);
    endfunction

    // accept digits, signs, a point and an exponent
    function automatic bit numeric(input string word);
        bit digit;
        digit = 1'b0;
        for (int i = 0; i < word.len(); i++) begin
            if (word[i] >= "0" && word[i] <= "9")
                digit = 1'b1;
            else if (word[i] != "+" && word[i] != "-" && word[i] != "." && word[i] != "e"
                     && word[i] != "E")
                return 1'b0;
        end
        return digit;
    endfunction

    real numbers[$];

    // split a table into numbers
    task automatic parse(input string name, input string text_in);
        string text, word;
        int start;
        numbers.delete();
        text = text_in;
        start = 0;
        for (int i = 0; i <= text.len(); i++) begin
            if (i == text.len() || text[i] == " ") begin
                if (i > start) begin
                    word = text.substr(start, i - 1);
                    if (!numeric(word))
                        $fatal(1, "alotone: %s holds \"%s\", which is not a number", name, word);
                    numbers.push_back(word.atoreal());
                end
                start = i + 1;
            end
        end
    endtask

    real hz[$], db[$], deg[$];
    real g_re, g_im, c3_re, c3_im, band_re, band_im;
    real trim_re[16], trim_im[16];
    bit loaded = 1'b0;

    // check the coefficients and evaluate the tables at the carrier
    task automatic load;
        real w, step, magnitude, phase, fit_re, fit_im, d;
        int n;
        if (loaded)
            return;
        loaded = 1'b1;
        if (F1_HZ != F1_HZ || F2_HZ != F2_HZ || C3_1_RE != C3_1_RE || C3_1_IM != C3_1_IM
                || C3_2_RE != C3_2_RE || C3_2_IM != C3_2_IM || A_KNEE_V != A_KNEE_V
                || A_SAT_V != A_SAT_V || I0_A != I0_A || K2_A_PER_V2 != K2_A_PER_V2
                || IOFF_A != IOFF_A || TSTART_S != TSTART_S || FC_HZ != FC_HZ
                || FIT_HZ != FIT_HZ || X_MAX_V != X_MAX_V || P3_RE != P3_RE || P3_IM != P3_IM
                || P5_RE != P5_RE || P5_IM != P5_IM || P7_RE != P7_RE || P7_IM != P7_IM
                || P9_RE != P9_RE || P9_IM != P9_IM || MEM_RE != MEM_RE || MEM_IM != MEM_IM)
            $fatal(1, "alotone: a coefficient is NaN");
        if (VERSION != 1 && VERSION != 2)
            $fatal(1, "alotone: VERSION = %0d is neither 1 nor 2", VERSION);
        if (FC_HZ < F1_HZ || FC_HZ > F2_HZ)
            $fatal(1, "alotone: FC_HZ = %g Hz is outside the fitted band, %g to %g Hz",
                   FC_HZ, F1_HZ, F2_HZ);
        if (A_SAT_V <= A_KNEE_V)
            $fatal(1, "alotone: A_SAT_V = %g V is not above A_KNEE_V = %g V", A_SAT_V, A_KNEE_V);
        if (TSTART_S <= 0.0)
            $fatal(1, "alotone: TSTART_S = %g s is not positive", TSTART_S);
        if (STEP_S <= 0.0)
            $fatal(1, "alotone: STEP_S = %g s is not positive", STEP_S);

        // gain table: frequency, dB and degrees a row
        parse("G_TABLE", G_TABLE);
        if (numbers.size() < 6 || numbers.size() % 3 != 0)
            $fatal(1, "alotone: G_TABLE holds %0d numbers, not rows of frequency, dB and degrees",
                   numbers.size());
        for (int i = 0; i < numbers.size(); i += 3) begin
            hz.push_back(numbers[i]);
            db.push_back(numbers[i + 1]);
            deg.push_back(numbers[i + 2]);
            if (i > 0 && numbers[i] <= numbers[i - 3])
                $fatal(1, "alotone: the frequencies of G_TABLE do not rise at %g Hz", numbers[i]);
        end
        if (FC_HZ < hz[0] || FC_HZ > hz[hz.size() - 1])
            $fatal(1, "alotone: FC_HZ = %g Hz is outside G_TABLE, %g to %g Hz",
                   FC_HZ, hz[0], hz[hz.size() - 1]);

        // interpolate the gain, linear in dB and in phase the shorter way
        n = 1;
        while (n < hz.size() - 1 && FC_HZ > hz[n])
            n++;
        w = (FC_HZ - hz[n - 1]) / (hz[n] - hz[n - 1]);
        step = deg[n] - deg[n - 1];
        step = step - 360.0 * $floor((step + 180.0) / 360.0);
        magnitude = $pow(10.0, (db[n - 1] + w * (db[n] - db[n - 1])) / 20.0);
        phase = (deg[n - 1] + w * step) * PI / 180.0;
        g_re = magnitude * $cos(phase);
        g_im = magnitude * $sin(phase);

        // trim factors against code 0
        parse("TRIM_TABLE", TRIM_TABLE);
        if (numbers.size() != 32)
            $fatal(1, "alotone: TRIM_TABLE holds %0d numbers, not dB and degrees of 16 codes",
                   numbers.size());
        for (int code = 0; code < 16; code++) begin
            magnitude = $pow(10.0, numbers[2 * code] / 20.0);
            phase = numbers[2 * code + 1] * PI / 180.0;
            trim_re[code] = magnitude * $cos(phase);
            trim_im[code] = magnitude * $sin(phase);
        end

        // cubic at the carrier, and the second version's band scale c3(FC_HZ)/c3(FIT_HZ)
        c3_re = c3_part(C3_1_RE, C3_2_RE, FC_HZ);
        c3_im = c3_part(C3_1_IM, C3_2_IM, FC_HZ);
        band_re = 1.0;
        band_im = 0.0;
        if (VERSION == 2) begin
            if (FIT_HZ < F1_HZ || FIT_HZ > F2_HZ)
                $fatal(1, "alotone: FIT_HZ = %g Hz is outside the fitted band", FIT_HZ);
            if (X_MAX_V <= 0.0)
                $fatal(1, "alotone: X_MAX_V = %g V is not positive", X_MAX_V);
            fit_re = c3_part(C3_1_RE, C3_2_RE, FIT_HZ);
            fit_im = c3_part(C3_1_IM, C3_2_IM, FIT_HZ);
            d = fit_re * fit_re + fit_im * fit_im;
            if (d == 0.0)
                $fatal(1, "alotone: c3 is zero at FIT_HZ, so the band scale is undefined");
            band_re = (c3_re * fit_re + c3_im * fit_im) / d;
            band_im = (c3_im * fit_re - c3_re * fit_im) / d;
        end
    endtask

    // slope of the clipped |x|^2 between the last two input changes (second version)
    real power_now = 0.0, power_before = 0.0;
    real t_now = -1.0, t_before = -1.0;
    real slope = 0.0;
    real last_re = 0.0, last_im = 0.0;
    event input_changed;

    // gain factor of the nonlinearity, 1 + n(|x|^2)
    task automatic nonlinearity(input real power, output real b_re, output real b_im);
        real p, p_re, p_im;
        if (VERSION == 1) begin
            b_re = 1.0 + c3_re * power;
            b_im = c3_im * power;
        end else begin
            p = power < X_MAX_V * X_MAX_V ? power : X_MAX_V * X_MAX_V;
            p_re = p * (P3_RE + p * (P5_RE + p * (P7_RE + p * P9_RE))) + MEM_RE * slope;
            p_im = p * (P3_IM + p * (P5_IM + p * (P7_IM + p * P9_IM))) + MEM_IM * slope;
            b_re = 1.0 + band_re * p_re - band_im * p_im;
            b_im = band_re * p_im + band_im * p_re;
        end
    endtask

    logic on = 1'b0;
    real t_on = 0.0;
    real s = 0.0;
    event ramp_start;

    // drive the outputs
    task automatic evaluate;
        real f_re, f_im, gx_re, gx_im, b_re, b_im, u_re, u_im, a, knee, scale, power;
        load;
        if ($isunknown(en)) begin
            // Drive NaN on an unknown enable, so that it shows in every output.
            s = 0.0;
            y_re = 0.0 / 0.0;
            y_im = 0.0 / 0.0;
            icc_a = 0.0 / 0.0;
        end else if (!en) begin
            s = 0.0;
            y_re = 0.0;
            y_im = 0.0;
            icc_a = IOFF_A;
        end else begin
            s = startup_factor(($realtime - t_on) * 1.0e-12);
            if ($isunknown(trim)) begin
                y_re = 0.0 / 0.0;
                y_im = 0.0 / 0.0;
                icc_a = 0.0 / 0.0;
            end else begin
                f_re = g_re * trim_re[trim] - g_im * trim_im[trim];
                f_im = g_re * trim_im[trim] + g_im * trim_re[trim];
                power = x_re * x_re + x_im * x_im;
                nonlinearity(power, b_re, b_im);
                gx_re = f_re * x_re - f_im * x_im;
                gx_im = f_re * x_im + f_im * x_re;
                u_re = gx_re * b_re - gx_im * b_im;
                u_im = gx_re * b_im + gx_im * b_re;
                a = $hypot(u_re, u_im);

                // The second version holds its gain beyond X_MAX_V and limits towards A_SAT_V from there.
                if (VERSION == 1)
                    scale = a > 0.0 ? soft_limit(a, A_KNEE_V, A_SAT_V) / a : 1.0;
                else if (power > X_MAX_V * X_MAX_V) begin
                    knee = $hypot(f_re, f_im) * $hypot(b_re, b_im) * X_MAX_V;
                    scale = soft_limit(a, knee, A_SAT_V) / a;
                end else
                    scale = 1.0;
                y_re = s * scale * u_re;
                y_im = s * scale * u_im;
                icc_a = IOFF_A + s * (supply_current(x_re, x_im) - IOFF_A);
            end
        end
    endtask

    // record the input's power for the memory term
    task automatic track_input;
        real p;
        if (x_re == last_re && x_im == last_im && t_now >= 0.0)
            return;
        last_re = x_re;
        last_im = x_im;
        p = x_re * x_re + x_im * x_im;
        if (p > X_MAX_V * X_MAX_V)
            p = X_MAX_V * X_MAX_V;
        if ($realtime > t_now) begin
            power_before = power_now;
            t_before = t_now;
        end
        power_now = p;
        t_now = $realtime;
        slope = t_before >= 0.0 ? (power_now - power_before) / ((t_now - t_before) * 1.0e-12) : 0.0;
        -> input_changed;
    endtask

    // start the ramp on EN rising
    task automatic update;
        if (VERSION == 2)
            track_input;
        if (en === 1'b1 && !on) begin
            on = 1'b1;
            t_on = $realtime;
            -> ramp_start;
        end else if (en !== 1'b1) begin
            on = 1'b0;
        end
        evaluate;
    endtask

    always @(x_re, x_im, en, trim)
        update;

    // Evaluate once more after the time-zero assignments, which the always block can miss.
    initial begin
        load;
        #0 update;
    end

    // step through the start-up ramp
    // The ramp ends when the factor rounds to exactly 1.0, about 8 TSTART_S after EN rises.
    always begin
        @(ramp_start);
        while (on && s < 1.0) begin
            #(STEP_S * 1.0e12);
            if (on)
                evaluate;
        end
    end

    // End the memory term once the input has held for STEP_S, so that a held input has no slope.
    // Whole steps are waited, because a remainder can round to a zero delay on the 1 fs grid.
    always begin
        @(input_changed);
        do
            #(STEP_S * 1.0e12);
        while ($realtime - t_now < STEP_S * 1.0e12);
        if (slope != 0.0) begin
            slope = 0.0;
            evaluate;
        end
    end
endmodule
