`timescale 1ns / 1ps
`default_nettype none

// Known answers of the pixel, source and readout models, printed as "check NAME VALUE".
module pixel_check;

    logic [15:0] rst_n = '0, sel_n = '1, cal_en = '0;
    logic        park_n = 1'b0, shs = 1'b0, shr = 1'b0, cal_lo = 1'b1, cal_hi = 1'b0, cal_pre = 1'b1;
    logic        refresh = 1'b0;
    real vdd = 3.3, low = 3e-9, high = 30e-9;
    real light [16], capacitance [16], dark [16], nphit [16], vlog [16], kick [16], ron [16];
    real gain [16], offset [16], pd [16];
    real out;

    caplux_column column (
        .rst_n, .sel_n, .cal_en, .park_n, .shs, .shr, .cal_lo, .cal_hi, .cal_pre, .refresh,
        .vdd, .light, .capacitance, .dark, .nphit, .vlog, .kick, .ron, .gain, .offset,
        .low, .high, .noise (0.0), .seed (32'd0), .pd, .out
    );

    // pd is brought up to date first; row -1 shows out
    task automatic show(input string name, input int row);
        refresh = !refresh;
        #0.002;
        $display("check %s %.9f", name, row < 0 ? out : pd[row]);
    endtask

    initial begin
        for (int row = 0; row < 16; row++) begin
            light[row] = 0.0;
            capacitance[row] = 35e-15;
            dark[row] = 0.0;
            nphit[row] = 0.04;
            vlog[row] = 2.3;
            kick[row] = 0.05;
            ron[row] = 1000.0;
            gain[row] = 0.8;
            offset[row] = 1.6;
        end
        dark[2] = 1e-12;
        light[0] = 10e-9;
        light[1] = 1e-9;
        #1000;
        show("reset_sag", 0);

        // release: the kick, then the linear discharge and the log level
        rst_n[1] = 1'b1;
        rst_n[2] = 1'b1;
        #5000;
        show("linear", 1);
        #995000;
        show("log_1n", 1);
        show("dark_1ms", 2);
        light[1] = 10e-9;
        #100000;
        show("log_10n", 1);

        // injection into row 3 with MPRE off: its log level at 3 nA
        rst_n[3] = 1'b1;
        cal_en[3] = 1'b1;
        cal_pre = 1'b0;
        #200000;
        show("injected_low", 3);
        cal_lo = 1'b0;
        cal_hi = 1'b1;
        #50000;
        show("injected_high", 3);

        // a read of row 1 at 10 nA: signal, then reset, out = offset + gain * (reset - signal)
        cal_en[3] = 1'b0;
        cal_pre = 1'b1;
        park_n = 1'b1;
        sel_n[1] = 1'b0;
        shs = 1'b1;
        #5000 shs = 1'b0;
        #500 rst_n[1] = 1'b0;
        shr = 1'b1;
        #5000 shr = 1'b0;
        #100;
        show("out", -1);
        $finish;
    end

endmodule
