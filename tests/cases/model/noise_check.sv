`timescale 1ns / 1ps
`default_nettype none

// The readout's read noise: +reads reads of rows 0, 1 and 5, printed as "read ROW INDEX NOISE",
// each its out less the silent out.
module noise_check;

    logic [15:0] sel_n = '1;
    logic        park_n = 1'b1, shs = 1'b0, shr = 1'b0;
    real         pd [16], gain [16], offset [16];
    real         noise, out, silent;
    logic [31:0] seed;
    int          reads;
    int          rows [3] = '{0, 1, 5};

    caplux_readout readout (.sel_n, .park_n, .shs, .shr, .pd, .gain, .offset, .noise, .seed, .out);

    initial begin
        if (!$value$plusargs("noise=%f", noise) || !$value$plusargs("seed=%d", seed)
                || !$value$plusargs("reads=%d", reads))
            $fatal(1, "noise_check: needs +noise, +seed and +reads");
        for (int row = 0; row < 16; row++) begin
            pd[row] = 3.3;
            gain[row] = 0.8 + 0.01 * row;
            offset[row] = 1.6;
        end

        for (int index = 0; index < reads; index++)
            foreach (rows[entry]) begin
                pd[rows[entry]] = 2.2 + 0.001 * index;
                sel_n[rows[entry]] = 1'b0;
                shs = 1'b1;
                #10 shs = 1'b0;
                #10 pd[rows[entry]] = 3.3;
                shr = 1'b1;
                #10 shr = 1'b0;
                #10 sel_n[rows[entry]] = 1'b1;
                silent = offset[rows[entry]] + gain[rows[entry]] * (3.3 - (2.2 + 0.001 * index));
                $display("read %0d %0d %.17e", rows[entry], index, out - silent);
            end
        $finish;
    end

endmodule
