`timescale 1ns / 1ps
`default_nettype none

// caplux readout: delta-reset sampling pair and difference buffer, out = offset + gain * (vr - vs)
module caplux_readout (
    input  wire logic [15:0] sel_n,
    input  wire logic        park_n,
    input  wire logic        shs,
    input  wire logic        shr,
    input  real              pd [16],
    input  real              gain [16],     // pd to out, through the selected pixel's follower
    input  real              offset [16],   // out with vr equal to vs, V
    output var  real         out
);

    real signal_level;
    real reset_level;
    int  signal_row;

    // the row whose follower drives the column, or -1 when none, several or the dummy row do
    function automatic int selected(input logic [15:0] select_n, input logic park);
        int row;
        row = park ? -1 : -2;
        for (int index = 0; index < 16; index++)
            if (!select_n[index])
                row = (row == -1) ? index : -2;
        return (row < 0) ? -1 : row;
    endfunction

    // The pixels refresh pd on the same edge, so the holds take it 1 ps later.
    always @(negedge shs) begin
        #0.001;
        signal_row = selected(sel_n, park_n);
        signal_level = (signal_row >= 0) ? pd[signal_row] : 0.0 / 0.0;
    end

    always @(negedge shr) begin
        int row;
        #0.001;
        row = selected(sel_n, park_n);
        reset_level = (row >= 0) ? pd[row] : 0.0 / 0.0;
        if (row < 0 || row != signal_row)
            out = 0.0 / 0.0;
        else
            out = offset[row] + gain[row] * (reset_level - signal_level);
    end

    initial begin
        signal_row = -1;
        out = 0.0 / 0.0;
    end

endmodule
