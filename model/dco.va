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

    real offset;
    real f_dco;

    analog begin
        // band curve in MHz about mid code
        offset = V(fine) - fine_mid;
        f_dco  = 1e6 * (V(c0) + V(c1) * offset + V(c2) * offset * offset);

        // Only the excess over N times the reference is integrated, so theta
        // stays near zero and the solver's tolerances hold over 1 ms. The
        // divider hold resets it, as a divider release restarts the count.
        // The start value is added outside idt, because OpenVAF resets idt
        // to zero, not to its initial condition, while the reset is asserted.
        V(theta) <+ theta_start + idt(f_dco / divide - f_ref, 0.0, V(hold) > 0.5);
    end
endmodule
