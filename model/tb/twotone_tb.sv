// Alotone model two-tone driver

`timescale 1ps/1fs

`include "coeffs.svh"

module twotone_tb;
    parameter real FC_HZ = 2.0e9;

    localparam real PI = 3.14159265358979323846;
    localparam int POINTS = 2048;
    localparam real RECORD_S = 100.0e-9;

    real x_re = 0.0, x_im = 0.0;
    logic en = 1'b0;
    logic [3:0] trim = 4'd0;
    real y_re, y_im, icc_a;

    alotone #(`ALOTONE_COEFFS, .FC_HZ(FC_HZ)) u_pa (
        .x_re(x_re), .x_im(x_im), .en(en), .trim(trim), .y_re(y_re), .y_im(y_im), .icc_a(icc_a));

    function automatic bit finite(input real v);
        return v == v && v - v == 0.0;
    endfunction

    real ain, spacing, t, carrier, out, emf;
    int tones, code, fd;
    string path;

    initial begin
        // read the plusargs
        if (!$value$plusargs("ain=%f", ain) || !finite(ain) || ain < 0.0)
            $fatal(1, "twotone_tb: +ain=V (tone amplitude, V peak) is missing or not a number");
        if (!$value$plusargs("tones=%d", tones) || (tones != 1 && tones != 2))
            $fatal(1, "twotone_tb: +tones=1 or +tones=2 is missing");
        if (!$value$plusargs("spacing=%f", spacing))
            spacing = 10.0e6;
        if (!finite(spacing) || spacing <= 0.0)
            $fatal(1, "twotone_tb: +spacing=%g is not a positive number of Hz", spacing);
        if (!$value$plusargs("trim=%d", code))
            code = 0;
        if (code < 0 || code > 15)
            $fatal(1, "twotone_tb: +trim=%0d is not a code from 0 to 15", code);
        trim = code;
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "twotone_tb: +out=PATH is missing");
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "twotone_tb: cannot write %s", path);
        $display("twotone_tb: fc = %g Hz, %0d tone(s) of %g V, spacing %g Hz, trim code %0d, into %s",
                 FC_HZ, tones, ain, spacing, code, path);

        // assert EN and wait out the start-up
        en = 1'b1;
        #(10.0 * u_pa.TSTART_S * 1.0e12 + 10.0 * u_pa.STEP_S * 1.0e12);

        // Compute t_k in real arithmetic, so that every tone falls exactly on its bin
        // whatever the simulator's time step.
        $fdisplay(fd, "time out emf");
        for (int k = 0; k < POINTS; k++) begin
            t = k * RECORD_S / POINTS;
            if (tones == 1) begin
                x_re = ain;
                x_im = 0.0;
            end else begin
                x_re = 2.0 * ain * $cos(2.0 * PI * spacing * t);
                x_im = 0.0;
            end
            #(RECORD_S / POINTS * 1.0e12);
            if (!finite(y_re) || !finite(y_im) || !finite(icc_a))
                $fatal(1, "twotone_tb: sample %0d is not a number: y = %g%+gj, icc_a = %g",
                       k, y_re, y_im, icc_a);
            carrier = 2.0 * PI * FC_HZ * t;
            out = y_re * $cos(carrier) - y_im * $sin(carrier);
            emf = 2.0 * (x_re * $cos(carrier) - x_im * $sin(carrier));
            $fdisplay(fd, "%.12e %.12e %.12e", t, out, emf);
        end
        $fclose(fd);
        $display("twotone_tb: %0d samples written", POINTS);
        $finish(0);
    end
endmodule
