// ----------------------------------------------------------------------------
// dco.va  DCO excess phase in reference cycles
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module dco_phase(fine, c0, c1, c2, hold, theta);
    input  fine, c0, c1, c2, hold;
    output theta;
    electrical fine, c0, c1, c2, hold, theta;

    parameter real f_ref       = 50e6 from (0:inf);
    parameter real divide      = 16   from [12:16];
    parameter real fine_mid    = 1024;
    parameter real theta_start = 0;
    parameter real reset_time  = 1e-9 from (0:inf);

    real offset;
    real f_dco;
    real held;

    analog begin
        // band curve in MHz about mid code
        offset = V(fine) - fine_mid;
        f_dco  = 1e6 * (V(c0) + V(c1) * offset + V(c2) * offset * offset);

        // Only the excess over N times the reference is integrated, so theta
        // stays near zero and the solver's tolerances hold over 1 ms.
        // While the divider is held, theta decays to its start value in a
        // few reset_time. A jump through idt's own reset stops the run with a
        // time step too small, because the hold input ramps.
        held = min(max(V(hold), 0.0), 1.0);
        V(theta) <+ theta_start + idt((1.0 - held) * (f_dco / divide - f_ref)
                                      - held * (V(theta) - theta_start) / reset_time, 0.0);
    end
endmodule
