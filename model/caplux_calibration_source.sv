`timescale 1ns / 1ps
`default_nettype none

// caplux calibration source: ilo or ihi steered onto the cal line and shared by whatever conducts
module caplux_calibration_source (
    input  wire logic        cal_lo,
    input  wire logic        cal_hi,
    input  wire logic        cal_pre,
    input  wire logic [15:0] cal_en,
    input  real              low,      // ilo, A
    input  real              high,     // ihi, A
    output var  real         injected [16]
);

    // MPRE is drawn as MCAL, so with cal_pre high a pixel's switch takes an equal share
    always @* begin
        real selected;
        int  paths;
        selected = (cal_lo ? low : 0.0) + (cal_hi ? high : 0.0);
        paths = cal_pre;
        for (int row = 0; row < 16; row++)
            paths += cal_en[row];
        for (int row = 0; row < 16; row++)
            injected[row] = (cal_en[row] && paths > 0) ? selected / paths : 0.0;
    end

endmodule
