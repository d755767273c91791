`timescale 1ns / 1ps
`default_nettype none

// caplux pixel: the LLCMOS response of the photodiode node, evaluated from event to event
module caplux_pixel (
    input  wire logic rst_n,
    input  wire logic shs,
    input  wire logic shr,
    input  wire logic refresh,
    input  real       light,        // photocurrent, A
    input  real       injected,     // calibration current into pd, A
    input  real       vdd,
    input  real       capacitance,  // C at pd, F
    input  real       dark,         // Idark, A
    input  real       nphit,        // n phi_t of the log load, V
    input  real       vlog,         // log level at 1 nA, V
    input  real       kick,         // rise of pd at the release of reset, V
    input  real       ron,          // reset switch, Ohm
    output var  real  pd
);

    real start_level;
    real start_time;
    real current;

    // Equation 1 with every current on pd in both terms: the exact solution of
    // C dv/dt = R0 exp(-v / nphit) - I for a constant I, written as the larger
    // branch plus a soft-max term so that neither 0/0 nor an overflow can occur.
    function automatic real response(input real level, input real total, input real elapsed);
        real linear_branch, log_branch, x, approach;
        if (elapsed <= 0.0)
            return level;
        linear_branch = level - elapsed * total / capacitance;
        x = elapsed * total / (capacitance * nphit);
        if (x < 1e-6)
            log_branch = vlog + nphit * $ln(1e-9 * elapsed / (capacitance * nphit));
        else begin
            approach = (x > 40.0) ? 1.0 : 1.0 - $exp(-x);
            log_branch = vlog - nphit * $ln(total / 1e-9) + nphit * $ln(approach);
        end
        if (linear_branch > log_branch)
            return linear_branch + nphit * $ln(1.0 + $exp((log_branch - linear_branch) / nphit));
        else
            return log_branch + nphit * $ln(1.0 + $exp((linear_branch - log_branch) / nphit));
    endfunction

    // pd moves on from the last event, then a new segment starts
    always @(rst_n, shs, shr, refresh, light, injected) begin
        if (!rst_n) begin
            pd = vdd - ron * (light + injected + dark);
        end else if (start_time < 0.0) begin
            pd = vdd - ron * (light + injected + dark) + kick;
        end else begin
            pd = response(start_level, current, ($realtime - start_time) * 1e-9);
        end
        start_level = pd;
        start_time  = rst_n ? $realtime : -1.0;
        current     = light + injected + dark;
    end

    initial begin
        start_time = -1.0;
        start_level = 0.0;
        current = 0.0;
        pd = 0.0;
    end

endmodule
