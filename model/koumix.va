// Koumix baseband-equivalent model
`include "constants.vams"
`include "disciplines.vams"

module koumix(ei, eq, outi, outq);
    inout ei, eq, outi, outq;
    electrical ei, eq, outi, outq;
    electrical ni, nq, xi1, xi2, xq1, xq2;

    parameter real gm = 15e-3 from (0:inf);       // transconductor g_m per side, referred to the EMF (S)
    parameter real eta = 0.9 from (0:1];          // share of the commutated current at the virtual ground
    parameter real rf = 5e3 from (0:inf);         // biquad DC transimpedance R_F (ohm)
    parameter real f0 = 2.2e6 from (0:inf);       // biquad pole frequency (Hz)
    parameter real q = 0.72 from (0:inf);         // biquad pole quality factor
    parameter real gain_q = 0.0;                  // Q channel gain error against I (dB)
    parameter real phase_q = 0.0;                 // Q channel phase error, Q leading by more than 90 deg (deg)
    parameter real a2i = 0.0;                     // second-order coefficient, I output (1/V)
    parameter real a2q = 0.0;                     // second-order coefficient, Q output (1/V)
    parameter real en = 0.0 from [0:inf);         // white input noise density, EMF (V/sqrt(Hz))
    parameter real fc = 0.0 from [0:inf);         // flicker corner of the input noise (Hz)

    real g, w0, env2, phi, ui, uq;

    analog begin
        // the 25% mixer passes sqrt 2 / pi of the current into each channel
        g = sqrt(2) / `M_PI * gm * rf * eta;
        w0 = 2 * `M_PI * f0;
        phi = phase_q * `M_PI / 180;

        // input noise as EMF, independent in I and Q, each part under its own names
        V(ni, ei) <+ white_noise(en * en, "input_i") + flicker_noise(en * en * fc, 1, "flicker_i");
        V(nq, eq) <+ white_noise(en * en, "input_q") + flicker_noise(en * en * fc, 1, "flicker_q");

        // a cw blocker of envelope amplitude A adds a2 A^2 / 2, the two-tone IIP2 convention
        env2 = V(ni) * V(ni) + V(nq) * V(nq);
        ui = g * V(ni) + a2i * env2 / 2;

        // rf above the lo turns the envelope the other way from the receiver's i + jq, so q is negated
        uq = -g * pow(10, gain_q / 20) * (V(nq) * cos(phi) + V(ni) * sin(phi)) + a2q * env2 / 2;

        // Tow-Thomas: lossy integrator, then integrator, unity DC gain from u to x2
        I(xi1) <+ ddt(V(xi1)) / w0 - (ui - V(xi1) / q - V(xi2));
        I(xi2) <+ ddt(V(xi2)) / w0 - V(xi1);
        I(xq1) <+ ddt(V(xq1)) / w0 - (uq - V(xq1) / q - V(xq2));
        I(xq2) <+ ddt(V(xq2)) / w0 - V(xq1);
        V(outi) <+ V(xi2);
        V(outq) <+ V(xq2);
    end
endmodule
