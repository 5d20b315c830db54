// Alotone model coefficients, corner tt
// Hand-written test input for model/tb/alotone_tb.sv, not a fit. The phase of G
// passes through 180 degrees between 1.9 and 2.0 GHz.
`define ALOTONE_COEFFS \
    .F1_HZ(1.8e9), .F2_HZ(2.2e9), \
    .C3_1_RE(-1.2), .C3_1_IM(1.6), .C3_2_RE(-0.9), .C3_2_IM(1.9), \
    .A_KNEE_V(0.7), .A_SAT_V(1.6), \
    .I0_A(0.02), .K2_A_PER_V2(0.3), .IOFF_A(3e-05), \
    .TSTART_S(2e-08), \
    .G_TABLE("1.8e9 18.48 -164.8 1.9e9 18.62 -175.5 2.0e9 18.55 174.0 2.1e9 18.45 168.1 2.2e9 18.37 162.4"), \
    .TRIM_TABLE("0 0 -0.315885 -0.35 -0.643694 -0.70 -0.984360 -1.05 -1.338936 -1.40 -1.708604 -1.75 -2.094707 -2.10 -2.498775 -2.45 -2.922561 -2.80 -3.368089 -3.15 -3.837711 -3.50 -4.334182 -3.85 -4.860761 -4.20 -5.421335 -4.55 -6.020600 -4.90 -6.664294 -5.25")
