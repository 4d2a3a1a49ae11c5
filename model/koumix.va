// Koumix baseband-equivalent model.
//
// Inputs: the I and Q parts of the RF envelope about the LO, as the differential EMF of the
// 100 ohm source (V(ei), V(eq)). Outputs: the I and Q differential baseband voltages (V(outi),
// V(outq)). RF above the LO turns the envelope the other way from the receiver's I + jQ, so the
// Q output is the negative of the envelope's Q part (Koumix architecture, Conventions).
//
// Each channel: the 25% mixer turns the transconductor's current g_m e into a baseband current
// (sqrt 2 / pi) g_m eta e; the current-input Tow-Thomas biquad turns it into a voltage with
// DC transimpedance R_F and poles f0, q, written as its two integrators. A CW blocker of envelope
// amplitude A adds the DC term a2 A^2 / 2 at the output (two-tone IIP2 convention). White and
// flicker noise sit at the input, as EMF.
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
        g = sqrt(2) / `M_PI * gm * rf * eta;
        w0 = 2 * `M_PI * f0;
        phi = phase_q * `M_PI / 180;

        // input noise, added to each envelope part
        V(ni, ei) <+ white_noise(en * en, "input") + flicker_noise(en * en * fc, 1, "flicker");
        V(nq, eq) <+ white_noise(en * en, "input") + flicker_noise(en * en * fc, 1, "flicker");

        env2 = V(ni) * V(ni) + V(nq) * V(nq);
        ui = g * V(ni) + a2i * env2 / 2;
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
