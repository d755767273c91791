`timescale 1ns / 1ps
`default_nettype none

// Self-checking testbench and reset test of the readout sequencer, around the column model
module sequencer_tb;

    localparam real PERIOD = 500.0;
    localparam int SLOT = 126;
    localparam int ROWS = 16;
    localparam int FRAME = SLOT * ROWS;
    localparam int MAX_FRAMES = 16;
    localparam int SHOWN = 25;
    localparam int SYNC_EDGES = 2;

    localparam logic [2:0] IMAGE     = 3'd0;
    localparam logic [2:0] LOG_LOW   = 3'd1;
    localparam logic [2:0] LOG_HIGH  = 3'd2;
    localparam logic [2:0] LINEAR_4  = 3'd3;
    localparam logic [2:0] LINEAR_12 = 3'd4;

    logic        clk = 1'b0;
    logic        reset;
    logic [2:0]  mode;
    logic [15:0] rst_n;
    logic [15:0] sel_n;
    logic [15:0] cal_en;
    logic        park_n;
    logic        shs;
    logic        shr;
    logic        cal_lo;
    logic        cal_hi;
    logic        cal_pre;
    logic        valid;
    logic [3:0]  row;

    real vdd;
    real light [16];
    real capacitance [16];
    real dark [16];
    real nphit [16];
    real vlog [16];
    real kick [16];
    real ron [16];
    real gain [16];
    real offset [16];
    real low;
    real high;
    real pd [16];
    real out;

    always #(PERIOD / 2) clk = ~clk;

    sequencer dut (
        .clk, .reset, .mode,
        .rst_n, .sel_n, .park_n, .cal_en, .shs, .shr, .cal_lo, .cal_hi, .cal_pre, .valid, .row
    );

    caplux_column column (
        .rst_n, .sel_n, .cal_en, .park_n, .shs, .shr, .cal_lo, .cal_hi, .cal_pre, .refresh (1'b0),
        .vdd, .light, .capacitance, .dark, .nphit, .vlog, .kick, .ron, .gain, .offset,
        .low, .high, .noise (0.0), .seed (32'd0), .pd, .out
    );

    // results
    int errors = 0;
    int checks = 0;
    int reset_checks = 0;
    int integrations = 0;
    int log_holds = 0;
    int linear_injections = 0;
    int reads = 0;
    int rising_frames = 0;
    int injection_orders = 0;
    int precharge_orders = 0;
    int clamped_frames [8];

    task automatic fail(input string text);
        errors++;
        if (errors <= SHOWN)
            $display("FAIL at %0.1f us: %s", $realtime / 1000.0, text);
        else if (errors == SHOWN + 1)
            $display("further failures are counted, not shown");
    endtask

    task automatic check(input bit condition, input string text);
        checks++;
        if (!condition)
            fail(text);
    endtask

    // 1 for any x or z bit
    function automatic bit unknown(input logic [15:0] value);
        return (^value) === 1'bx;
    endfunction

    // the sequencer's position, counted by the bench from the release of reset; the first
    // SYNC_EDGES edges after the release belong to the reset synchroniser
    int  epoch = 0;
    bit  loaded = 1'b0;
    int  sync_edges = 0;
    int  next_index = 0;
    int  index;
    int  frame_modes [MAX_FRAMES];
    real last_edge = -1.0;

    always @(posedge clk) begin
        last_edge = $realtime;
        if (epoch > 0 && reset === 1'b0) begin
            if (sync_edges < SYNC_EDGES)
                sync_edges++;
            else begin
                index = next_index;
                next_index++;
                if (index % FRAME == 0 && index / FRAME < MAX_FRAMES) begin
                    frame_modes[index / FRAME] = taken(mode);
                    if (mode > LINEAR_12)
                        clamped_frames[mode]++;
                end
                loaded = 1'b1;
            end
        end
    end

    // lines change on a clock edge only, except at the assertion of reset
    always @(rst_n, sel_n, cal_en, park_n, shs, shr, cal_lo, cal_hi, cal_pre, valid, row)
        if (epoch > 0 && reset === 1'b0)
            check($realtime == last_edge, "an output changed away from a clock edge");

    // codes 5 to 7 read as image
    function automatic logic [2:0] taken(input logic [2:0] requested);
        case (requested)
            LOG_LOW, LOG_HIGH, LINEAR_4, LINEAR_12: return requested;
            default:                                return IMAGE;
        endcase
    endfunction

    // slot tables: read start and the first cycle after the injection
    function automatic int read_start(input logic [2:0] frame_mode);
        case (frame_mode)
            LOG_LOW, LOG_HIGH:    return 84;
            LINEAR_4, LINEAR_12:  return 20;
            default:              return 0;
        endcase
    endfunction

    function automatic int injection_end(input logic [2:0] frame_mode);
        case (frame_mode)
            LOG_LOW, LOG_HIGH: return 95;
            LINEAR_4:          return 8;
            LINEAR_12:         return 16;
            default:           return 0;
        endcase
    endfunction

    function automatic int injection_length(input logic [2:0] frame_mode);
        return (frame_mode == LINEAR_4) ? 4 : 12;
    endfunction

    function automatic bit is_log(input logic [2:0] frame_mode);
        return frame_mode == LOG_LOW || frame_mode == LOG_HIGH;
    endfunction

    function automatic bit is_linear(input logic [2:0] frame_mode);
        return frame_mode == LINEAR_4 || frame_mode == LINEAR_12;
    endfunction

    function automatic string mode_name(input logic [2:0] frame_mode);
        case (frame_mode)
            IMAGE:     return "image";
            LOG_LOW:   return "log low";
            LOG_HIGH:  return "log high";
            LINEAR_4:  return "linear 4";
            LINEAR_12: return "linear 12";
            default:   return "invalid";
        endcase
    endfunction

    // every output on its own, never one reduction over a concatenation
    task automatic check_known(input string when);
        check(!unknown(rst_n), $sformatf("%s: rst_n unknown (%b)", when, rst_n));
        check(!unknown(sel_n), $sformatf("%s: sel_n unknown (%b)", when, sel_n));
        check(!unknown(cal_en), $sformatf("%s: cal_en unknown (%b)", when, cal_en));
        check(!unknown(16'(park_n)), $sformatf("%s: park_n unknown (%b)", when, park_n));
        check(!unknown(16'(shs)), $sformatf("%s: shs unknown (%b)", when, shs));
        check(!unknown(16'(shr)), $sformatf("%s: shr unknown (%b)", when, shr));
        check(!unknown(16'(cal_lo)), $sformatf("%s: cal_lo unknown (%b)", when, cal_lo));
        check(!unknown(16'(cal_hi)), $sformatf("%s: cal_hi unknown (%b)", when, cal_hi));
        check(!unknown(16'(cal_pre)), $sformatf("%s: cal_pre unknown (%b)", when, cal_pre));
        check(!unknown(16'(valid)), $sformatf("%s: valid unknown (%b)", when, valid));
        check(!unknown(16'(row)), $sformatf("%s: row unknown (%b)", when, row));
    endtask

    task automatic check_inactive(input string when);
        check(rst_n === '1, $sformatf("%s: rst_n %b, no row may be in reset", when, rst_n));
        check(sel_n === '1, $sformatf("%s: sel_n %b, no row may be selected", when, sel_n));
        check(cal_en === '0, $sformatf("%s: cal_en %b, no injection may run", when, cal_en));
        check(park_n === 1'b0, $sformatf("%s: park_n %b, the dummy row must hold the column", when, park_n));
        check(shs === 1'b0, $sformatf("%s: shs %b", when, shs));
        check(shr === 1'b0, $sformatf("%s: shr %b", when, shr));
        check(cal_lo === 1'b0, $sformatf("%s: cal_lo %b", when, cal_lo));
        check(cal_hi === 1'b0, $sformatf("%s: cal_hi %b", when, cal_hi));
        check(cal_pre === 1'b0, $sformatf("%s: cal_pre %b", when, cal_pre));
    endtask

    // one cycle against the slot table of its mode
    task automatic check_table(input logic [2:0] frame_mode, input int cycle, input int slot);
        int          start;
        bit          calibrating;
        logic [15:0] one;
        logic [15:0] expect_rst_n;
        logic [15:0] expect_sel_n;
        logic [15:0] expect_cal_en;
        logic        select;
        string       where;

        start = read_start(frame_mode);
        calibrating = frame_mode != IMAGE;
        one = 16'b1 << slot;
        select = cycle >= start && cycle < start + 27;
        expect_sel_n = select ? ~one : '1;
        expect_rst_n = ((cycle >= start + 11 && cycle < start + 26) || (calibrating && cycle < 4))
                     ? ~one : '1;
        expect_cal_en = (cycle < injection_end(frame_mode)) ? one : '0;
        where = $sformatf("%s row %0d cycle %0d", mode_name(frame_mode), slot, cycle);

        check(sel_n === expect_sel_n, $sformatf("%s: sel_n %b, table %b", where, sel_n, expect_sel_n));
        check(rst_n === expect_rst_n, $sformatf("%s: rst_n %b, table %b", where, rst_n, expect_rst_n));
        check(cal_en === expect_cal_en, $sformatf("%s: cal_en %b, table %b", where, cal_en, expect_cal_en));
        check(park_n === select, $sformatf("%s: park_n %b, table %b", where, park_n, select));
        check(shs === (cycle >= start && cycle < start + 10),
              $sformatf("%s: shs %b against the table", where, shs));
        check(shr === (cycle >= start + 11 && cycle < start + 21),
              $sformatf("%s: shr %b against the table", where, shr));
        check(cal_pre === !(calibrating && cycle >= 2 && cycle < injection_end(frame_mode) + 1),
              $sformatf("%s: cal_pre %b against the table", where, cal_pre));
        check(cal_hi === (frame_mode == LOG_HIGH), $sformatf("%s: cal_hi %b", where, cal_hi));
        check(cal_lo === (frame_mode != LOG_HIGH), $sformatf("%s: cal_lo %b", where, cal_lo));
        check(valid === (cycle >= start + 27), $sformatf("%s: valid %b against the table", where, valid));
        check(row === 4'(slot), $sformatf("%s: row %0d", where, row));
    endtask

    // edges since the last sample, and what they start or end
    logic [15:0] last_rst_n;
    logic [15:0] last_cal_en;
    logic        last_shs;
    logic        last_shr;
    logic        last_cal_pre;
    int          shs_fall_index;

    // line rules that hold at every cycle out of reset
    task automatic check_rules(input string where);
        // Icarus miscounts $countones of an expression, so it gets named vectors
        logic [15:0] selected_rows;
        logic [15:0] reset_rows;
        selected_rows = ~sel_n;
        reset_rows = ~rst_n;
        check(park_n === (sel_n !== '1), $sformatf("%s: park_n %b with sel_n %b", where, park_n, sel_n));
        check($countones(selected_rows) <= 1, $sformatf("%s: several rows selected (sel_n %b)", where, sel_n));
        check($countones(reset_rows) <= 1, $sformatf("%s: several rows in reset (rst_n %b)", where, rst_n));
        check($countones(cal_en) <= 1, $sformatf("%s: several rows injected (cal_en %b)", where, cal_en));
        check(cal_en !== '0 || last_cal_en !== '0 || cal_pre === 1'b1,
              $sformatf("%s: cal_pre low with no injection in this cycle or the one before", where));
    endtask

    int          release_index [16];
    logic [2:0]  release_mode [16];
    bit          released [16];
    int          inject_start [16];
    bit          injecting [16];
    real         frame_reads [MAX_FRAMES * ROWS];
    bit          frame_read [MAX_FRAMES * ROWS];

    function automatic int selected_row(input logic [15:0] select_n);
        for (int i = 0; i < ROWS; i++)
            if (select_n === ~(16'b1 << i))
                return i;
        return -1;
    endfunction

    task automatic forget_rows();
        for (int i = 0; i < ROWS; i++) begin
            released[i] = 1'b0;
            injecting[i] = 1'b0;
        end
        for (int i = 0; i < MAX_FRAMES * ROWS; i++)
            frame_read[i] = 1'b0;
        for (int i = 0; i < MAX_FRAMES; i++)
            frame_modes[i] = -1;
    endtask

    task automatic track_edges(input logic [2:0] frame_mode, input int frame, input string where);
        bit shs_fell;
        bit shr_fell;
        int selected;
        logic select_line;

        shs_fell = last_shs === 1'b1 && shs === 1'b0;
        shr_fell = last_shr === 1'b1 && shr === 1'b0;
        selected = selected_row(sel_n);

        for (int i = 0; i < ROWS; i++) begin
            if (last_rst_n[i] === 1'b0 && rst_n[i] === 1'b1) begin
                release_index[i] = index;
                release_mode[i] = frame_mode;
                released[i] = 1'b1;
                if (cal_en[i] === 1'b1) begin
                    inject_start[i] = index;
                    injecting[i] = 1'b1;
                end
            end

            if (last_cal_en[i] === 1'b1 && cal_en[i] === 1'b0) begin
                if (!injecting[i])
                    fail($sformatf("%s: cal_en[%0d] fell with no injection from a reset release", where, i));
                else if (is_linear(frame_mode)) begin
                    linear_injections++;
                    check(index - inject_start[i] == injection_length(frame_mode),
                          $sformatf("%s: injection into row %0d ran %0d cycles, not %0d", where, i,
                                    index - inject_start[i], injection_length(frame_mode)));
                end else if (is_log(frame_mode))
                    check(!shs_fell && shs === 1'b0 && index - shs_fall_index >= 1,
                          $sformatf("%s: cal_en[%0d] fell %0d cycles into the injection, before SHS had fallen",
                                    where, i, index - inject_start[i]));
                injecting[i] = 1'b0;
            end
        end

        // the current select holds for the whole injection
        select_line = (frame_mode == LOG_HIGH) ? cal_hi : cal_lo;
        if (is_log(frame_mode))
            for (int i = 0; i < ROWS; i++)
                if (injecting[i])
                    check(select_line === 1'b1 && cal_en[i] === 1'b1,
                          $sformatf("%s: injection into row %0d lost cal_en or its current select", where, i));

        // the precharge returns a cycle or more after the injection ends
        if (last_cal_pre === 1'b0 && cal_pre === 1'b1) begin
            precharge_orders++;
            check(last_cal_en === '0 && cal_en === '0,
                  $sformatf("%s: cal_pre rose with cal_en %b, a cycle before %b", where, cal_en, last_cal_en));
        end

        if (shs_fell) begin
            shs_fall_index = index;
            if (selected < 0)
                fail($sformatf("%s: SHS fell with sel_n %b", where, sel_n));
            else if (frame_mode == IMAGE && released[selected] && release_mode[selected] == IMAGE) begin
                integrations++;
                check(index - release_index[selected] == 2000,
                      $sformatf("%s: row %0d integrated %0d cycles, not 2000", where, selected,
                                index - release_index[selected]));
            end else if (is_log(frame_mode)) begin
                log_holds++;
                check(cal_en[selected] === 1'b1,
                      $sformatf("%s: cal_en[%0d] not held past the fall of SHS", where, selected));
            end
        end

        // out is written 1 ps after the fall of SHR, so it is settled by this sample
        if (shr_fell) begin
            reads++;
            check(out == out && out > -1.0e300 && out < 1.0e300,
                  $sformatf("%s: out is %f after the read of row %0d", where, out, selected));
            if (selected >= 0 && frame < MAX_FRAMES) begin
                frame_reads[frame * ROWS + selected] = out;
                frame_read[frame * ROWS + selected] = 1'b1;
            end
        end
    endtask

    function automatic bit frame_complete(input int frame);
        for (int i = 0; i < ROWS; i++)
            if (!frame_read[frame * ROWS + i])
                return 1'b0;
        return 1'b1;
    endfunction

    // out against light and against the injected charge, once a frame's last read is in
    task automatic check_frame(input int frame);
        logic [2:0] frame_mode;
        frame_mode = frame_modes[frame];
        if (frame < 1 || frame >= MAX_FRAMES || !frame_complete(frame))
            return;

        // the first frame after reset or a calibration frame only primes the pixels
        if (frame_mode == IMAGE && frame_modes[frame - 1] == IMAGE && frame_complete(frame - 1)) begin
            rising_frames++;
            for (int i = 1; i < ROWS; i++)
                check(frame_reads[frame * ROWS + i] > frame_reads[frame * ROWS + i - 1],
                      $sformatf("image frame %0d: out %.6f at row %0d is not above %.6f at row %0d", frame,
                                frame_reads[frame * ROWS + i], i, frame_reads[frame * ROWS + i - 1], i - 1));
        end

        // a longer or larger injection reads higher where the light does not swamp it
        if ((frame_mode == LINEAR_12 && frame_modes[frame - 1] == LINEAR_4)
                || (frame_mode == LOG_HIGH && frame_modes[frame - 1] == LOG_LOW)) begin
            injection_orders++;
            for (int i = 0; i < ROWS; i++)
                if (light[i] <= ((frame_mode == LOG_HIGH) ? 1.0e-9 : 100.0e-12))
                    check(frame_reads[frame * ROWS + i] > frame_reads[(frame - 1) * ROWS + i],
                          $sformatf("%s frame %0d: out %.6f at row %0d is not above %.6f of the frame before",
                                    mode_name(frame_mode), frame, frame_reads[frame * ROWS + i], i,
                                    frame_reads[(frame - 1) * ROWS + i]));
        end
    endtask

    // every sample at the falling edge, half a period after the outputs moved
    always @(negedge clk) begin
        int cycle;
        int slot;
        int frame;
        logic [2:0] frame_mode;
        string where;
        int counted;

        counted = checks;
        if (epoch == 0) begin
            // power-up: the registers must start unknown, or the reset test proves nothing
            check(unknown(rst_n) && unknown(sel_n) && unknown(cal_en) && unknown(16'(park_n))
                      && unknown(16'(shs)) && unknown(16'(shr)) && unknown(16'(cal_lo))
                      && unknown(16'(cal_hi)) && unknown(16'(cal_pre)) && unknown(16'(valid))
                      && unknown(16'(row)),
                  "outputs known before the first reset, so the power-up is not unknown");
        end else if (reset !== 1'b0 || !loaded) begin
            where = (reset === 1'b1) ? "reset asserted" : "reset released, synchroniser not yet through";
            check_known(where);
            check_inactive(where);
            reset_checks += checks - counted;
        end else begin
            cycle = index % SLOT;
            slot = (index / SLOT) % ROWS;
            frame = index / FRAME;
            frame_mode = frame_modes[frame];
            where = $sformatf("frame %0d (%s) row %0d cycle %0d", frame, mode_name(frame_mode), slot, cycle);

            check_known(where);
            if (index < 2 * SLOT)
                reset_checks += checks - counted;
            check_table(frame_mode, cycle, slot);
            check_rules(where);
            track_edges(frame_mode, frame, where);
            if (slot == ROWS - 1 && cycle == SLOT - 1)
                check_frame(frame);
        end

        last_rst_n = rst_n;
        last_cal_en = cal_en;
        last_shs = shs;
        last_shr = shr;
        last_cal_pre = cal_pre;
    end

    // stimulus
    function automatic real spread(input int i, input int k);
        return (((i * k + 3) % 7) - 3) / 3.0;
    endfunction

    task automatic at_cycle(input int frame, input int cycle);
        while (!(loaded && index >= frame * FRAME + cycle))
            @(negedge clk);
    endtask

    task automatic assert_reset();
        int counted;
        #(PERIOD / 5);
        reset = 1'b1;
        epoch++;
        loaded = 1'b0;
        sync_edges = 0;
        next_index = 0;
        forget_rows();
        #1;
        counted = checks;
        check_known("reset just asserted");
        check_inactive("reset just asserted");
        reset_checks += checks - counted;
    endtask

    task automatic release_reset();
        @(negedge clk);
        #(PERIOD / 5);
        reset = 1'b0;
    endtask

    initial begin
        vdd = 3.3;
        low = 3.16e-9;
        high = 31.6e-9;
        for (int i = 0; i < ROWS; i++) begin
            light[i] = 1.0e-12 * $pow(10.0, 0.4 * i);
            capacitance[i] = 35.0e-15 * (1.0 + 0.02 * spread(i, 1));
            dark[i] = 1.0e-15 * (1.0 + 0.2 * spread(i, 2));
            nphit[i] = 0.039 * (1.0 + 0.01 * spread(i, 3));
            vlog[i] = 2.35 + 0.005 * spread(i, 4);
            kick[i] = 0.04 * (1.0 + 0.1 * spread(i, 5));
            ron[i] = 2.0e3 * (1.0 + 0.05 * spread(i, 6));
            gain[i] = 0.8 * (1.0 + 0.005 * spread(i, 2));
            offset[i] = 1.62 + 0.003 * spread(i, 3);
        end
        forget_rows();

        // power-up with unknown registers and mode, then reset in the middle of a cycle
        reset = 1'b0;
        mode = 'x;
        repeat (3) @(negedge clk);
        assert_reset();
        repeat (2) @(negedge clk);
        mode = IMAGE;
        repeat (3) @(negedge clk);
        release_reset();

        // through every mode; each change lands mid-frame and takes effect at the next frame
        at_cycle(0, 700);
        mode = LINEAR_4;
        at_cycle(0, 1500);
        mode = IMAGE;
        at_cycle(2, 1000);
        mode = LOG_LOW;
        at_cycle(3, 1000);
        mode = LOG_HIGH;
        at_cycle(4, 1000);
        mode = LINEAR_4;
        at_cycle(5, 1000);
        mode = LINEAR_12;
        at_cycle(6, 1000);
        mode = 3'd5;
        at_cycle(7, 1000);
        mode = 3'd6;
        at_cycle(8, 1000);
        mode = 3'd7;
        at_cycle(9, 1000);
        mode = LOG_LOW;

        // reset again in the middle of a log injection, then image frames from row 0
        at_cycle(10, 3 * SLOT + 50);
        assert_reset();
        mode = IMAGE;
        repeat (4) @(negedge clk);
        release_reset();
        at_cycle(3, 0);
        repeat (2) @(negedge clk);

        // every check must have run
        check(reset_checks >= 2000, $sformatf("reset test ran only %0d checks", reset_checks));
        check(integrations >= 5 * ROWS, $sformatf("only %0d integrations were measured", integrations));
        check(log_holds >= 2 * ROWS, $sformatf("only %0d log injections were checked", log_holds));
        check(linear_injections >= 2 * ROWS, $sformatf("only %0d linear injections were checked", linear_injections));
        check(reads >= 11 * ROWS, $sformatf("only %0d reads were taken", reads));
        check(rising_frames >= 5, $sformatf("only %0d image frames were checked against light", rising_frames));
        check(injection_orders == 2, $sformatf("%0d of 2 calibration pairs were compared", injection_orders));
        check(precharge_orders >= 4 * ROWS, $sformatf("only %0d precharge returns were checked", precharge_orders));
        for (int code = 5; code < 8; code++)
            check(clamped_frames[code] == 1, $sformatf("mode %0d was taken by %0d frames, not one", code,
                                                        clamped_frames[code]));

        $display("%0d checks, %0d in the reset test; %0d integrations, %0d log and %0d linear injections, %0d reads",
                 checks, reset_checks, integrations, log_holds, linear_injections, reads);
        $display("errors = %0d", errors);

        // Signoff reads the count and takes a fatal end as a run without a value, so it asks
        // for a plain finish with +count_only.
        if (errors > 0 && !$test$plusargs("count_only"))
            $fatal(1, "sequencer bench: %0d errors", errors);
        $finish;
    end

    initial begin
        #(PERIOD * FRAME * 20);
        $fatal(1, "sequencer bench: time-out");
    end

endmodule

`default_nettype wire
