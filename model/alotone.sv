// Alotone envelope model

`timescale 1ps/1fs

module alotone #(
    parameter real FC_HZ = 2.0e9,
    parameter real F1_HZ = 1.8e9,
    parameter real F2_HZ = 2.2e9,
    parameter real G1_RE = 0.0,
    parameter real G1_IM = 0.0,
    parameter real G2_RE = 0.0,
    parameter real G2_IM = 0.0,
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
    parameter real STEP_S = 1.0e-9
) (
    input  real  x_re,
    input  real  x_im,
    input  logic en,
    output real  y_re,
    output real  y_im,
    output real  icc_a
);

    localparam real PI = 3.14159265358979323846;
    localparam real LN100 = 4.60517018598809136804;

    // locate f between F1_HZ and F2_HZ
    function automatic real fraction(input real f);
        if (F2_HZ == F1_HZ)
            return 0.0;
        return (f - F1_HZ) / (F2_HZ - F1_HZ);
    endfunction

    // interpolate |G| in dB
    function automatic real gain_db(input real f);
        real db1, db2;
        db1 = 20.0 * $log10($hypot(G1_RE, G1_IM));
        db2 = 20.0 * $log10($hypot(G2_RE, G2_IM));
        return db1 + fraction(f) * (db2 - db1);
    endfunction

    // interpolate arg G the shorter way round
    function automatic real gain_phase(input real f);
        real p1, step;
        p1 = $atan2(G1_IM, G1_RE);
        step = $atan2(G2_IM, G2_RE) - p1;
        if (step > PI)
            step = step - 2.0 * PI;
        else if (step <= -PI)
            step = step + 2.0 * PI;
        return p1 + fraction(f) * step;
    endfunction

    // interpolate one part of c3
    function automatic real c3_part(input real at_f1, input real at_f2, input real f);
        return at_f1 + fraction(f) * (at_f2 - at_f1);
    endfunction

    // evaluate G and c3 at the carrier
    localparam real G_MAG = $pow(10.0, gain_db(FC_HZ) / 20.0);
    localparam real G_RE = G_MAG * $cos(gain_phase(FC_HZ));
    localparam real G_IM = G_MAG * $sin(gain_phase(FC_HZ));
    localparam real C3_RE = c3_part(C3_1_RE, C3_2_RE, FC_HZ);
    localparam real C3_IM = c3_part(C3_1_IM, C3_2_IM, FC_HZ);

    // apply the cubic, u = G x (1 + c3 |x|^2)
    task automatic cubic(input real in_re, input real in_im, output real u_re, output real u_im);
        real power, b_re, b_im, gx_re, gx_im;
        power = in_re * in_re + in_im * in_im;
        b_re = 1.0 + C3_RE * power;
        b_im = C3_IM * power;
        gx_re = G_RE * in_re - G_IM * in_im;
        gx_im = G_RE * in_im + G_IM * in_re;
        u_re = gx_re * b_re - gx_im * b_im;
        u_im = gx_re * b_im + gx_im * b_re;
    endtask

    // compress the output envelope, S(a)
    function automatic real compression(input real a);
        real span;
        if (a <= A_KNEE_V)
            return a;
        span = A_SAT_V - A_KNEE_V;
        return A_KNEE_V + span * $tanh((a - A_KNEE_V) / span);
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

    // check the coefficients
    initial begin
        if (F1_HZ != F1_HZ || F2_HZ != F2_HZ || G1_RE != G1_RE || G1_IM != G1_IM
                || G2_RE != G2_RE || G2_IM != G2_IM || C3_1_RE != C3_1_RE || C3_1_IM != C3_1_IM
                || C3_2_RE != C3_2_RE || C3_2_IM != C3_2_IM || A_KNEE_V != A_KNEE_V
                || A_SAT_V != A_SAT_V || I0_A != I0_A || K2_A_PER_V2 != K2_A_PER_V2
                || IOFF_A != IOFF_A || TSTART_S != TSTART_S || FC_HZ != FC_HZ)
            $fatal(1, "alotone: a coefficient is NaN");
        if (FC_HZ < F1_HZ || FC_HZ > F2_HZ)
            $fatal(1, "alotone: FC_HZ = %g Hz is outside the fitted band, %g to %g Hz",
                   FC_HZ, F1_HZ, F2_HZ);
        if ($hypot(G1_RE, G1_IM) == 0.0 || $hypot(G2_RE, G2_IM) == 0.0)
            $fatal(1, "alotone: G1 or G2 is zero, so its gain in dB is undefined");
        if (A_SAT_V <= A_KNEE_V)
            $fatal(1, "alotone: A_SAT_V = %g V is not above A_KNEE_V = %g V", A_SAT_V, A_KNEE_V);
        if (TSTART_S <= 0.0)
            $fatal(1, "alotone: TSTART_S = %g s is not positive", TSTART_S);
        if (STEP_S <= 0.0)
            $fatal(1, "alotone: STEP_S = %g s is not positive", STEP_S);
    end

    logic on = 1'b0;
    real t_on = 0.0;
    real s = 0.0;
    event ramp_start;

    // drive the outputs
    task automatic evaluate;
        real u_re, u_im, a, scale;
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
            cubic(x_re, x_im, u_re, u_im);
            a = $hypot(u_re, u_im);
            scale = a > 0.0 ? compression(a) / a : 1.0;
            y_re = s * scale * u_re;
            y_im = s * scale * u_im;
            icc_a = IOFF_A + s * (supply_current(x_re, x_im) - IOFF_A);
        end
    endtask

    // start the ramp on EN rising
    task automatic update;
        if (en === 1'b1 && !on) begin
            on = 1'b1;
            t_on = $realtime;
            -> ramp_start;
        end else if (en !== 1'b1) begin
            on = 1'b0;
        end
        evaluate;
    endtask

    always @(x_re, x_im, en)
        update;

    // Evaluate once more after the time-zero assignments, which the always block can miss.
    initial
        #0 update;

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
endmodule
