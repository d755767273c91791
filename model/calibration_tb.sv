`timescale 1ns / 1ps
`default_nettype none

// The column model read by the sequencer: the four calibration measurements (a dark frame, linear
// 4 and 12, log low and high) and image frames at five photocurrents, each after a priming frame.
module calibration_tb;

    logic        clk = 1'b0;
    logic        reset = 1'b1;
    logic [2:0]  mode = 3'd0;
    logic [15:0] rst_n, sel_n, cal_en;
    logic        park_n, shs, shr, cal_lo, cal_hi, cal_pre, valid;
    logic [3:0]  row;
    logic        refresh = 1'b0;
    real light [16];
    real pd [16];
    real out;

    `include "model_parameters.svh"

    sequencer sequencer (
        .clk, .reset, .mode, .rst_n, .sel_n, .park_n, .cal_en, .shs, .shr,
        .cal_lo, .cal_hi, .cal_pre, .valid, .row
    );

    caplux_column column (
        .rst_n, .sel_n, .cal_en, .park_n, .shs, .shr, .cal_lo, .cal_hi, .cal_pre, .refresh,
        .vdd, .light, .capacitance, .dark, .nphit, .vlog, .kick, .ron, .gain, .offset,
        .low, .high, .pd, .out
    );

    localparam int  FRAME_CYCLES = 2016;
    localparam real PERIOD = 500.0;
    localparam real INTEGRATION = 1e-3;

    always #(PERIOD / 2) clk = !clk;

    // frames: mode, light on every pixel (A), and the label of the reads that count
    localparam int FRAMES = 19;
    int    frame_mode [FRAMES] = '{0, 0, 3, 0, 4, 0, 1, 0, 2, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    real   frame_light [FRAMES] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
                                    1e-9, 1e-9, 3.16e-9, 3.16e-9, 10e-9, 10e-9,
                                    31.6e-9, 31.6e-9, 100e-9, 100e-9};
    string frame_label [FRAMES] = '{"", "dark", "linear_4", "", "linear_12", "", "log_low", "",
                                    "log_high", "", "read_0", "", "read_1", "", "read_2", "",
                                    "read_3", "", "read_4"};
    int    frame = -1;

    // Equation 1's two branches meet at the transition after one integration
    function automatic real transition(input int pixel);
        real lower, upper, middle, linear_branch, log_branch;
        lower = -12.0;
        upper = -6.0;
        repeat (60) begin
            middle = 0.5 * (lower + upper);
            linear_branch = vdd + kick[pixel] - INTEGRATION * (10.0 ** middle + dark[pixel]) / capacitance[pixel];
            log_branch = vlog[pixel] - nphit[pixel] * $ln(10.0 ** middle / 1e-9);
            if (linear_branch > log_branch)
                lower = middle;
            else
                upper = middle;
        end
        return 10.0 ** (0.5 * (lower + upper));
    endfunction

    initial begin
        for (int index = 0; index < 16; index++)
            light[index] = 0.0;
        read_parameters();
        for (int index = 0; index < 16; index++)
            $display("pixel %0d slope %.6e transition %.6e", index,
                     gain[index] * nphit[index] * $ln(10.0), transition(index));

        // reset released in a low phase; the sequencer's synchroniser takes the next two edges
        #(2.2 * PERIOD + 0.1);
        reset = 1'b0;
        repeat (2) @(posedge clk);
        for (int index = 0; index < FRAMES; index++) begin
            @(posedge clk);
            frame = index;
            mode <= frame_mode[(index + 1) % FRAMES];
            for (int pixel = 0; pixel < 16; pixel++)
                light[pixel] = frame_light[index];
            repeat (FRAME_CYCLES - 1) @(posedge clk);
        end
        #(10 * PERIOD);
        $finish;
    end

    // the sequencer takes frame 0's mode on its first edge out of reset
    initial mode = frame_mode[0];

    always @(posedge valid)
        if (frame >= 0 && frame_label[frame] != "")
            $display("read %s %0d %.6e", frame_label[frame], row, out);

endmodule
