// Alotone model testbench

`timescale 1ps/1fs

`include "model_coeffs.svh"

module alotone_tb;
    alotone_bench #(`ALOTONE_COEFFS) bench ();
endmodule

// The coefficients default to NaN, so that one missing from the file fails the bench.
module alotone_bench #(
    parameter real F1_HZ = 0.0 / 0.0,
    parameter real F2_HZ = 0.0 / 0.0,
    parameter string G_TABLE = "",
    parameter string TRIM_TABLE = "",
    parameter real C3_1_RE = 0.0 / 0.0,
    parameter real C3_1_IM = 0.0 / 0.0,
    parameter real C3_2_RE = 0.0 / 0.0,
    parameter real C3_2_IM = 0.0 / 0.0,
    parameter real A_KNEE_V = 0.0 / 0.0,
    parameter real A_SAT_V = 0.0 / 0.0,
    parameter real I0_A = 0.0 / 0.0,
    parameter real K2_A_PER_V2 = 0.0 / 0.0,
    parameter real IOFF_A = 0.0 / 0.0,
    parameter real TSTART_S = 0.0 / 0.0
) ();

    localparam real PI = 3.14159265358979323846;
    localparam real FMID_HZ = 0.5 * (F1_HZ + F2_HZ);
    localparam real FQUARTER_HZ = F1_HZ + 0.375 * (F2_HZ - F1_HZ);
    localparam real TONE_A_V = 0.03;
    localparam real SPACING_HZ = 10.0e6;
    localparam int POINTS = 64;

    real x_re, x_im;
    logic en;
    logic [3:0] trim;
    real y_re[4], y_im[4], icc_a[4];
    real carrier_hz[4];
    int checks = 0;

    // place a model at each end and the middle of the band, and one between table rows
    alotone #(`ALOTONE_COEFFS, .FC_HZ(F1_HZ)) u_low (
        .x_re(x_re), .x_im(x_im), .en(en), .trim(trim), .y_re(y_re[0]), .y_im(y_im[0]), .icc_a(icc_a[0]));
    alotone #(`ALOTONE_COEFFS, .FC_HZ(FMID_HZ)) u_mid (
        .x_re(x_re), .x_im(x_im), .en(en), .trim(trim), .y_re(y_re[1]), .y_im(y_im[1]), .icc_a(icc_a[1]));
    alotone #(`ALOTONE_COEFFS, .FC_HZ(F2_HZ)) u_high (
        .x_re(x_re), .x_im(x_im), .en(en), .trim(trim), .y_re(y_re[2]), .y_im(y_im[2]), .icc_a(icc_a[2]));
    alotone #(`ALOTONE_COEFFS, .FC_HZ(FQUARTER_HZ)) u_between (
        .x_re(x_re), .x_im(x_im), .en(en), .trim(trim), .y_re(y_re[3]), .y_im(y_im[3]), .icc_a(icc_a[3]));

    real parsed[$];

    // read the numbers of a table, separated by spaces
    task automatic split_table(input string text_in);
        string text, word;
        int start;
        text = text_in;
        start = 0;
        parsed.delete();
        for (int i = 0; i <= text.len(); i++) begin
            if (i == text.len() || text[i] == " ") begin
                if (i > start) begin
                    word = text.substr(start, i - 1);
                    parsed.push_back(word.atoreal());
                end
                start = i + 1;
            end
        end
    endtask

    function automatic bit finite(input real v);
        return v == v && v - v == 0.0;
    endfunction

    function automatic real db(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // wrap an angle difference into (-180, 180] degrees
    function automatic real angle_diff_deg(input real a_rad, input real b_rad);
        real d;
        d = $atan2($sin(a_rad - b_rad), $cos(a_rad - b_rad)) * 180.0 / PI;
        return d == -180.0 ? 180.0 : d;
    endfunction

    task automatic pass(input string name);
        checks++;
        $display("alotone_tb: %s ok", name);
    endtask

    task automatic check_near(input string name, input real value, input real expected,
                              input real tolerance, input string unit);
        if (!finite(value) || !finite(expected))
            $fatal(1, "alotone_tb: check %s failed: %g against %g is not a number", name, value, expected);
        if ($abs(value - expected) > tolerance)
            $fatal(1, "alotone_tb: check %s failed: %.9g %s is not within %g of %.9g",
                   name, value, unit, tolerance, expected);
        pass(name);
    endtask

    // Read the outputs of model n after the events of this time step have settled.
    task automatic read(input int n, output real r_re, output real r_im, output real r_icc);
        #1;
        if ($isunknown(en))
            $fatal(1, "alotone_tb: check read failed: en is unknown");
        r_re = y_re[n];
        r_im = y_im[n];
        r_icc = icc_a[n];
        if (!finite(r_re) || !finite(r_im) || !finite(r_icc))
            $fatal(1, "alotone_tb: check read failed: model %0d gives y = %g%+gj, icc_a = %g",
                   n, r_re, r_im, r_icc);
    endtask

    real rows[$], trims[$];

    // predict G at f from the neighbouring rows of the table, with the phase step taken by atan2
    task automatic expected_gain(input real f, output real mag_db, output real phase);
        real w, step;
        int n;
        n = 3;
        while (n < rows.size() - 3 && f > rows[n])
            n += 3;
        w = (f - rows[n - 3]) / (rows[n] - rows[n - 3]);
        step = $atan2($sin((rows[n + 2] - rows[n - 1]) * PI / 180.0),
                      $cos((rows[n + 2] - rows[n - 1]) * PI / 180.0));
        mag_db = (1.0 - w) * rows[n - 2] + w * rows[n + 1];
        phase = rows[n - 1] * PI / 180.0 + w * step;
    endtask

    // predict c3 at f
    task automatic expected_c3(input real f, output real c_re, output real c_im);
        real w;
        w = (f - F1_HZ) / (F2_HZ - F1_HZ);
        c_re = (1.0 - w) * C3_1_RE + w * C3_2_RE;
        c_im = (1.0 - w) * C3_1_IM + w * C3_2_IM;
    endtask

    // predict S(a) with tanh written out
    function automatic real expected_compression(input real a);
        real span, e;
        if (a <= A_KNEE_V)
            return a;
        span = A_SAT_V - A_KNEE_V;
        e = $exp(-2.0 * (a - A_KNEE_V) / span);
        return A_KNEE_V + span * (1.0 - e) / (1.0 + e);
    endfunction

    real out_re, out_im, icc, final_icc, on_re, on_im;
    real g_db, g_phase, g_re, g_im, c_re, c_im;
    real u_re, u_im, b_re, b_im, drive, power, t, t_on;
    real sum_re[4], sum_im[4];
    int orders[4];
    logic [3:0] unknown[3];

    initial begin
        split_table(G_TABLE);
        rows = parsed;
        split_table(TRIM_TABLE);
        trims = parsed;
        unknown[0] = 4'b01x0;
        unknown[1] = 4'bz000;
        unknown[2] = 4'bxxxx;
        if (rows.size() < 6 || rows.size() % 3 != 0 || trims.size() != 32)
            $fatal(1, "alotone_tb: check tables failed: G_TABLE holds %0d and TRIM_TABLE %0d numbers",
                   rows.size(), trims.size());
        carrier_hz[0] = F1_HZ;
        carrier_hz[1] = FMID_HZ;
        carrier_hz[2] = F2_HZ;
        carrier_hz[3] = FQUARTER_HZ;
        trim = 4'd0;
        orders[0] = -3;
        orders[1] = -1;
        orders[2] = 1;
        orders[3] = 3;

        // start up from EN low
        x_re = 0.02;
        x_im = -0.01;
        en = 1'b0;
        read(1, out_re, out_im, icc);
        check_near("EN low: y_re exactly 0", out_re, 0.0, 0.0, "V");
        check_near("EN low: y_im exactly 0", out_im, 0.0, 0.0, "V");
        check_near("EN low: icc_a exactly IOFF_A", icc, IOFF_A, 0.0, "A");

        #(10.0 * TSTART_S * 1.0e12);
        en = 1'b1;
        t_on = $realtime;
        final_icc = I0_A + K2_A_PER_V2 * (x_re ** 2 + x_im ** 2);
        read(1, out_re, out_im, icc);
        check_near("EN rising: icc_a starts at IOFF_A", icc, IOFF_A, 1.0e-12, "A");

        #(t_on + 0.5 * TSTART_S * 1.0e12 - $realtime);
        read(1, out_re, out_im, icc);
        if ($abs(icc / final_icc - 1.0) <= 0.01)
            $fatal(1, "alotone_tb: check start-up at TSTART_S/2 failed: icc_a = %g A is already within 1 %% of %g A",
                   icc, final_icc);
        pass("start-up: icc_a not within 1 % at TSTART_S/2");

        #(t_on + TSTART_S * 1.0e12 - $realtime);
        read(1, out_re, out_im, icc);
        check_near("start-up: icc_a within 1 % at TSTART_S", icc / final_icc, 1.0, 0.01, "of final");
        on_re = out_re;
        on_im = out_im;

        #(t_on + 10.0 * TSTART_S * 1.0e12 - $realtime);
        read(1, out_re, out_im, icc);
        check_near("start-up: icc_a settled", icc, final_icc, 1.0e-12 * final_icc, "A");
        check_near("start-up: |y| at TSTART_S is 0.99 of settled",
                   $sqrt(on_re ** 2 + on_im ** 2) / $sqrt(out_re ** 2 + out_im ** 2), 0.99, 1.0e-9, "");

        // drive an unknown enable
        en = 1'bx;
        #1;
        if (y_re[1] == y_re[1] || y_im[1] == y_im[1] || icc_a[1] == icc_a[1])
            $fatal(1, "alotone_tb: check EN unknown failed: y = %g%+gj, icc_a = %g are not NaN",
                   y_re[1], y_im[1], icc_a[1]);
        pass("EN unknown: outputs NaN");
        en = 1'b1;
        #(10.0 * TSTART_S * 1.0e12);

        // check the small-signal gain across the band
        x_re = 1.0e-4;
        x_im = 0.6e-4;
        for (int n = 0; n < 4; n++) begin
            read(n, out_re, out_im, icc);
            expected_gain(carrier_hz[n], g_db, g_phase);
            check_near($sformatf("small-signal |G| at %.4g GHz", carrier_hz[n] * 1.0e-9),
                       db($sqrt((out_re ** 2 + out_im ** 2) / (x_re ** 2 + x_im ** 2))), g_db, 0.01, "dB");
            check_near($sformatf("small-signal arg G at %.4g GHz", carrier_hz[n] * 1.0e-9),
                       angle_diff_deg($atan2(out_im, out_re) - $atan2(x_im, x_re), g_phase), 0.0, 0.1, "deg");
        end

        // check every trim code against its factor
        expected_gain(FMID_HZ, g_db, g_phase);
        for (int code = 0; code < 16; code++) begin
            trim = code;
            read(1, out_re, out_im, icc);
            check_near($sformatf("|G| at trim code %0d", code),
                       db($sqrt((out_re ** 2 + out_im ** 2) / (x_re ** 2 + x_im ** 2))),
                       g_db + trims[2 * code], 0.001, "dB");
            check_near($sformatf("arg G at trim code %0d", code),
                       angle_diff_deg($atan2(out_im, out_re) - $atan2(x_im, x_re),
                                      g_phase + trims[2 * code + 1] * PI / 180.0), 0.0, 0.01, "deg");
        end

        // drive an unknown trim
        foreach (unknown[i]) begin
            trim = unknown[i];
            #1;
            if (y_re[1] == y_re[1] || y_im[1] == y_im[1] || icc_a[1] == icc_a[1])
                $fatal(1, "alotone_tb: check trim %b failed: y = %g%+gj, icc_a = %g are not NaN",
                       trim, y_re[1], y_im[1], icc_a[1]);
            pass($sformatf("trim %b: outputs NaN", trim));
        end
        en = 1'b0;
        read(1, out_re, out_im, icc);
        check_near("EN low with an unknown trim: y_re exactly 0", out_re, 0.0, 0.0, "V");
        check_near("EN low with an unknown trim: icc_a exactly IOFF_A", icc, IOFF_A, 0.0, "A");
        en = 1'b1;
        trim = 4'd0;
        #(10.0 * TSTART_S * 1.0e12);

        // check the supply current
        for (int m = 1; m <= 3; m++) begin
            drive = 0.05 * m;
            x_re = 0.6 * drive;
            x_im = 0.8 * drive;
            read(1, out_re, out_im, icc);
            check_near($sformatf("icc_a at |x| = %.2f V", drive), icc,
                       I0_A + K2_A_PER_V2 * drive ** 2, 1.0e-9 * icc, "A");
        end

        // drive two tones over one period of their spacing
        expected_gain(FMID_HZ, g_db, g_phase);
        g_re = $pow(10.0, g_db / 20.0) * $cos(g_phase);
        g_im = $pow(10.0, g_db / 20.0) * $sin(g_phase);
        expected_c3(FMID_HZ, c_re, c_im);
        if (2.0 * TONE_A_V * $pow(10.0, g_db / 20.0) * (1.0 + 4.0 * $sqrt(c_re ** 2 + c_im ** 2) * TONE_A_V ** 2)
                >= A_KNEE_V)
            $fatal(1, "alotone_tb: check two-tone drive failed: the envelope may reach the knee");
        for (int i = 0; i < 4; i++) begin
            sum_re[i] = 0.0;
            sum_im[i] = 0.0;
        end
        for (int k = 0; k < POINTS; k++) begin
            t = k / (POINTS * SPACING_HZ);
            x_re = 2.0 * TONE_A_V * $cos(2.0 * PI * SPACING_HZ * t);
            x_im = 0.0;
            read(1, out_re, out_im, icc);
            for (int i = 0; i < 4; i++) begin
                sum_re[i] += (out_re * $cos(2.0 * PI * orders[i] * k / POINTS)
                              + out_im * $sin(2.0 * PI * orders[i] * k / POINTS)) / POINTS;
                sum_im[i] += (out_im * $cos(2.0 * PI * orders[i] * k / POINTS)
                              - out_re * $sin(2.0 * PI * orders[i] * k / POINTS)) / POINTS;
            end
        end

        // compare the products with G c3 A^3 and the tones with G A (1 + 3 c3 A^2)
        u_re = (g_re * c_re - g_im * c_im) * TONE_A_V ** 3;
        u_im = (g_re * c_im + g_im * c_re) * TONE_A_V ** 3;
        b_re = g_re * TONE_A_V + 3.0 * u_re;
        b_im = g_im * TONE_A_V + 3.0 * u_im;
        for (int i = 0; i < 4; i++) begin
            if (orders[i] == -3 || orders[i] == 3) begin
                check_near($sformatf("IM3 magnitude at %+0.0f MHz", orders[i] * SPACING_HZ * 1.0e-6),
                           db($sqrt((sum_re[i] ** 2 + sum_im[i] ** 2) / (u_re ** 2 + u_im ** 2))), 0.0, 0.1, "dB");
                check_near($sformatf("IM3 phase at %+0.0f MHz", orders[i] * SPACING_HZ * 1.0e-6),
                           angle_diff_deg($atan2(sum_im[i], sum_re[i]), $atan2(u_im, u_re)), 0.0, 1.0, "deg");
            end else begin
                check_near($sformatf("tone magnitude at %+0.0f MHz", orders[i] * SPACING_HZ * 1.0e-6),
                           db($sqrt((sum_re[i] ** 2 + sum_im[i] ** 2) / (b_re ** 2 + b_im ** 2))), 0.0, 0.01, "dB");
                check_near($sformatf("tone phase at %+0.0f MHz", orders[i] * SPACING_HZ * 1.0e-6),
                           angle_diff_deg($atan2(sum_im[i], sum_re[i]), $atan2(b_im, b_re)), 0.0, 0.1, "deg");
            end
        end

        // check compression above the knee
        for (int m = 0; m < 3; m++) begin
            drive = 0.1 + 0.05 * m;
            x_re = -0.28 * drive;
            x_im = 0.96 * drive;
            power = drive ** 2;
            b_re = 1.0 + c_re * power;
            b_im = c_im * power;
            u_re = (g_re * x_re - g_im * x_im) * b_re - (g_re * x_im + g_im * x_re) * b_im;
            u_im = (g_re * x_re - g_im * x_im) * b_im + (g_re * x_im + g_im * x_re) * b_re;
            if ($sqrt(u_re ** 2 + u_im ** 2) <= A_KNEE_V)
                $fatal(1, "alotone_tb: check compression drive failed: |u| = %g V is not above the knee",
                       $sqrt(u_re ** 2 + u_im ** 2));
            read(1, out_re, out_im, icc);
            check_near($sformatf("|y| = S(|u|) at |u| = %.3f V", $sqrt(u_re ** 2 + u_im ** 2)),
                       $sqrt(out_re ** 2 + out_im ** 2), expected_compression($sqrt(u_re ** 2 + u_im ** 2)),
                       1.0e-9, "V");
            check_near($sformatf("arg y = arg u at |u| = %.3f V", $sqrt(u_re ** 2 + u_im ** 2)),
                       angle_diff_deg($atan2(out_im, out_re), $atan2(u_im, u_re)), 0.0, 1.0e-6, "deg");
        end

        // switch EN low again
        en = 1'b0;
        for (int n = 0; n < 4; n++) begin
            read(n, out_re, out_im, icc);
            if (out_re != 0.0 || out_im != 0.0 || icc != IOFF_A)
                $fatal(1, "alotone_tb: check EN low failed: model %0d gives y = %g%+gj, icc_a = %g",
                       n, out_re, out_im, icc);
            pass($sformatf("EN low at %.4g GHz: y = 0, icc_a = IOFF_A", carrier_hz[n] * 1.0e-9));
        end

        $display("alotone_tb: %0d checks passed", checks);
        $finish(0);
    end
endmodule
