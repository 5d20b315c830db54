// Alotone model coefficients, corner tt
// Hand-written test input for model/tb/alotone_tb.sv, not a fit. The phase of G
// passes through 180 degrees between F1_HZ and F2_HZ.
`define ALOTONE_COEFFS \
    .F1_HZ(1.8e9), .F2_HZ(2.2e9), \
    .G1_RE(-8.1), .G1_IM(-2.2), .G2_RE(-7.9), .G2_IM(2.5), \
    .C3_1_RE(-1.2), .C3_1_IM(1.6), .C3_2_RE(-0.9), .C3_2_IM(1.9), \
    .A_KNEE_V(0.7), .A_SAT_V(1.6), \
    .I0_A(0.02), .K2_A_PER_V2(0.3), .IOFF_A(3e-05), \
    .TSTART_S(2e-08)
