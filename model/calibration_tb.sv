`timescale 1ns / 1ps
`default_nettype none

// The column model read by the sequencer: +frames frames of each of the four calibration
// measurements (a dark frame, linear 4 and 12, log low and high) and image frames at five
// photocurrents, each after a priming frame. Every read carries +noise V rms of read noise at out,
// drawn from +seed.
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
    real noise;
    logic [31:0] seed;

    `include "model_parameters.svh"

    sequencer sequencer (
        .clk, .reset, .mode, .rst_n, .sel_n, .park_n, .cal_en, .shs, .shr,
        .cal_lo, .cal_hi, .cal_pre, .valid, .row
    );

    caplux_column column (
        .rst_n, .sel_n, .cal_en, .park_n, .shs, .shr, .cal_lo, .cal_hi, .cal_pre, .refresh,
        .vdd, .light, .capacitance, .dark, .nphit, .vlog, .kick, .ron, .gain, .offset,
        .low, .high, .noise, .seed, .pd, .out
    );

    localparam int  FRAME_CYCLES = 2016;
    localparam real PERIOD = 500.0;
    localparam real INTEGRATION = 1e-3;
    localparam int  MOST_FRAMES = 64;

    always #(PERIOD / 2) clk = !clk;

    // frames: mode, light on every pixel (A), the label of the reads that count and which frame
    // of that label they are
    localparam int MOST = 5 + 5 * MOST_FRAMES + 10;
    int    frame_mode [MOST];
    real   frame_light [MOST];
    string frame_label [MOST];
    int    frame_count [MOST];
    int    frames = 0;
    int    frame = -1;

    task automatic add(input int code, input real amps, input string label, input int count);
        frame_mode[frames] = code;
        frame_light[frames] = amps;
        frame_label[frames] = label;
        frame_count[frames] = count;
        frames++;
    endtask

    // a plusarg that must be present and one number
    function automatic real number(input string name);
        string text;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "calibration_tb: no +%s", name);
        if ($sscanf(text, "%f", value) != 1 || value != value)
            $fatal(1, "calibration_tb: +%s=%s is not a number", name, text);
        return value;
    endfunction

    task automatic schedule(input int each);
        real currents [5] = '{1e-9, 3.16e-9, 10e-9, 31.6e-9, 100e-9};
        add(0, 0.0, "", 0);
        for (int count = 0; count < each; count++) add(0, 0.0, "dark", count);
        for (int count = 0; count < each; count++) add(3, 0.0, "linear_4", count);
        add(0, 0.0, "", 0);
        for (int count = 0; count < each; count++) add(4, 0.0, "linear_12", count);
        add(0, 0.0, "", 0);
        for (int count = 0; count < each; count++) add(1, 0.0, "log_low", count);
        add(0, 0.0, "", 0);
        for (int count = 0; count < each; count++) add(2, 0.0, "log_high", count);
        for (int index = 0; index < 5; index++) begin
            add(0, currents[index], "", 0);
            add(0, currents[index], $sformatf("read_%0d", index), 0);
        end
    endtask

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
        real each, key;
        for (int index = 0; index < 16; index++)
            light[index] = 0.0;
        read_parameters();
        each = number("frames");
        noise = number("noise");
        key = number("seed");
        if (each < 1 || each > MOST_FRAMES || each != $floor(each))
            $fatal(1, "calibration_tb: +frames must be a whole number from 1 to %0d", MOST_FRAMES);
        if (noise < 0.0 || noise > 0.1)
            $fatal(1, "calibration_tb: +noise of %g V rms is not a read noise", noise);
        if (key < 0.0 || key > 4294967295.0 || key != $floor(key))
            $fatal(1, "calibration_tb: +seed must be a whole number of 32 bits");
        seed = 32'(longint'(key));
        schedule(int'(each));
        for (int index = 0; index < 16; index++)
            $display("pixel %0d slope %.6e transition %.6e", index,
                     gain[index] * nphit[index] * $ln(10.0), transition(index));

        // the sequencer takes frame 0's mode on its first edge out of reset, which is released in
        // a low phase; its synchroniser takes the next two edges
        mode = 3'(frame_mode[0]);
        #(2.2 * PERIOD + 0.1);
        reset = 1'b0;
        repeat (2) @(posedge clk);
        for (int index = 0; index < frames; index++) begin
            @(posedge clk);
            frame = index;
            mode <= 3'(frame_mode[(index + 1) % frames]);
            for (int pixel = 0; pixel < 16; pixel++)
                light[pixel] = frame_light[index];
            repeat (FRAME_CYCLES - 1) @(posedge clk);
        end
        #(10 * PERIOD);
        $finish;
    end

    always @(posedge valid)
        if (frame >= 0 && frame_label[frame] != "")
            $display("read %s %0d %0d %.9e", frame_label[frame], frame_count[frame], row, out);

endmodule
