`timescale 1ns / 1ps
`default_nettype none

// The column model driven by a recorded stimulus: the logic edges and light of a transistor run.
// Each line of +events is "time_ns name index value"; a sample prints out (index -1) or pd[index].
module model_tb;

    logic [15:0] rst_n, sel_n, cal_en;
    logic        park_n, shs, shr, cal_lo, cal_hi, cal_pre;
    logic        refresh = 1'b0;
    real light [16];
    real pd [16];
    real out;

    `include "model_parameters.svh"

    caplux_column column (
        .rst_n, .sel_n, .cal_en, .park_n, .shs, .shr, .cal_lo, .cal_hi, .cal_pre, .refresh,
        .vdd, .light, .capacitance, .dark, .nphit, .vlog, .kick, .ron, .gain, .offset,
        .low, .high, .noise (0.0), .seed (32'd0), .pd, .out
    );

    integer events;
    string  path, line, name;
    real    time_ns, value;
    integer index, count, number;

    initial begin
        for (int row = 0; row < 16; row++)
            light[row] = 0.0;
        read_parameters();

        if (!$value$plusargs("events=%s", path))
            $fatal(1, "model_tb: no +events file");
        events = $fopen(path, "r");
        if (events == 0)
            $fatal(1, "model_tb: can't open %s", path);

        number = 0;
        while ($fgets(line, events) > 0) begin
            number++;
            count = $sscanf(line, "%f %s %d %f", time_ns, name, index, value);
            if (count != 4)
                $fatal(1, "model_tb: %s line %0d: %0d fields read", path, number, count);
            if (time_ns < $realtime - 0.01)
                $fatal(1, "model_tb: %s line %0d goes back in time", path, number);
            if (time_ns > $realtime)
                #(time_ns - $realtime);
            apply(name, index, value);
        end
        if (number == 0)
            $fatal(1, "model_tb: %s holds no events", path);
        $fclose(events);
        $finish;
    end

    task automatic apply(input string name, input integer index, input real value);
        // a case statement on a string goes wrong in Icarus after its first match
        if (name == "rst_n")        rst_n[index] = value > 0.5;
        else if (name == "sel_n")   sel_n[index] = value > 0.5;
        else if (name == "cal_en")  cal_en[index] = value > 0.5;
        else if (name == "park_n")  park_n = value > 0.5;
        else if (name == "shs")     shs = value > 0.5;
        else if (name == "shr")     shr = value > 0.5;
        else if (name == "cal_pre") cal_pre = value > 0.5;
        else if (name == "cal_lo")  cal_lo = value > 0.5;
        else if (name == "cal_hi")  cal_hi = value > 0.5;
        else if (name == "light")   light[index] = value;
        else if (name == "sample") begin
            // after the edges of this instant have reached the holds, once an instant
            if ($realtime < time_ns + 0.001) begin
                refresh = !refresh;
                #0.002;
            end
            if (index < 0)
                $display("sample %0d %.6e", integer'(value), out);
            else
                $display("sample %0d %.6e", integer'(value), pd[index]);
        end else
            $fatal(1, "model_tb: unknown event %s", name);
    endtask

endmodule
