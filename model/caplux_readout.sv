`timescale 1ns / 1ps
`default_nettype none

// caplux readout: delta-reset sampling pair and difference buffer, out = offset + gain * (vr - vs).
// Every read adds its own Gaussian read noise of rms noise at out, drawn from the seed, the row
// and the count of that row's reads, so a run repeats exactly and no two reads share a draw.
module caplux_readout (
    input  wire logic [15:0] sel_n,
    input  wire logic        park_n,
    input  wire logic        shs,
    input  wire logic        shr,
    input  real              pd [16],
    input  real              gain [16],     // pd to out, through the selected pixel's follower
    input  real              offset [16],   // out with vr equal to vs, V
    input  real              noise,         // V rms at out, 0 for silent reads
    input  wire logic [31:0] seed,
    output var  real         out
);

    real         signal_level;
    real         reset_level;
    int          signal_row;
    logic [63:0] reads [16];

    // splitmix64's finaliser; scripts/noise.py holds the same draw for the transistors' reads
    function automatic logic [63:0] mix(input logic [63:0] value);
        logic [63:0] z;
        z = value + 64'h9E3779B97F4A7C15;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    function automatic real gaussian(input logic [63:0] key, input logic [63:0] stream, input logic [63:0] index);
        logic [63:0] first, second;
        first = mix(mix(mix(mix(key) ^ stream) ^ index));
        second = mix(first);
        return $sqrt(-2.0 * $ln(real'((first >> 11) + 64'd1) / 2.0 ** 53))
               * $cos(2.0 * 3.141592653589793 * real'(second >> 11) / 2.0 ** 53);
    endfunction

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
        else begin
            out = offset[row] + gain[row] * (reset_level - signal_level);
            if (noise != 0.0)
                out += noise * gaussian({32'd0, seed}, 64'(row), reads[row]);
            reads[row] += 64'd1;
        end
    end

    initial begin
        signal_row = -1;
        out = 0.0 / 0.0;
        for (int index = 0; index < 16; index++)
            reads[index] = 64'd0;
    end

endmodule
