`timescale 1ns / 1ps
`default_nettype none

// caplux column model: sixteen pixels, the calibration source and the readout
module caplux_column (
    input  wire logic [15:0] rst_n,
    input  wire logic [15:0] sel_n,
    input  wire logic [15:0] cal_en,
    input  wire logic        park_n,
    input  wire logic        shs,
    input  wire logic        shr,
    input  wire logic        cal_lo,
    input  wire logic        cal_hi,
    input  wire logic        cal_pre,
    input  wire logic        refresh,      // any edge brings pd up to date, for observing it
    input  real              vdd,
    input  real              light [16],
    input  real              capacitance [16],
    input  real              dark [16],
    input  real              nphit [16],
    input  real              vlog [16],
    input  real              kick [16],
    input  real              ron [16],
    input  real              gain [16],
    input  real              offset [16],
    input  real              low,
    input  real              high,
    input  real              noise,        // read noise at out, V rms
    input  wire logic [31:0] seed,         // of the read noise
    output var  real         pd [16],
    output var  real         out
);

    real injected [16];

    caplux_calibration_source source (
        .cal_lo, .cal_hi, .cal_pre, .cal_en, .low, .high, .injected
    );

    for (genvar row = 0; row < 16; row++) begin : pixels
        caplux_pixel pixel (
            .rst_n (rst_n[row]), .shs, .shr, .refresh,
            .light (light[row]), .injected (injected[row]), .vdd,
            .capacitance (capacitance[row]), .dark (dark[row]), .nphit (nphit[row]),
            .vlog (vlog[row]), .kick (kick[row]), .ron (ron[row]),
            .pd (pd[row])
        );
    end

    caplux_readout readout (.sel_n, .park_n, .shs, .shr, .pd, .gain, .offset, .noise, .seed, .out);

endmodule
