// Readout sequencer of the caplux column. A cycle counter and a row counter walk the
// sixteen row slots of a frame (126 cycles a slot), and every control line is decoded
// from them into its own flip-flop, so the lines change only on a clock edge. Whenever
// no row is selected, reset included, park_n selects the dummy row that holds the column line. The mode
// is taken at the first cycle of each frame and holds until the frame ends, and reset
// passes a two-flip-flop synchroniser, so the third clock edge after its release starts
// a new frame at row 0.

module sequencer (
    input  logic        clk,
    input  logic        reset,
    input  logic [2:0]  mode,
    output logic [15:0] rst_n,
    output logic [15:0] sel_n,
    output logic        park_n,
    output logic [15:0] cal_en,
    output logic        shs,
    output logic        shr,
    output logic        cal_lo,
    output logic        cal_hi,
    output logic        cal_pre,
    output logic        valid,
    output logic [3:0]  row
);

    localparam logic [6:0] LAST_CYCLE = 7'd125;

    // mode codes
    localparam logic [2:0] IMAGE     = 3'd0;
    localparam logic [2:0] LOG_LOW   = 3'd1;
    localparam logic [2:0] LOG_HIGH  = 3'd2;
    localparam logic [2:0] LINEAR_4  = 3'd3;
    localparam logic [2:0] LINEAR_12 = 3'd4;

    // read phases, counted from the start of the read
    localparam logic [6:0] SHS_END     = 7'd10;
    localparam logic [6:0] RESET_START = 7'd11;
    localparam logic [6:0] SHR_END     = 7'd21;
    localparam logic [6:0] RESET_END   = 7'd26;
    localparam logic [6:0] SELECT_END  = 7'd27;

    // read starts
    localparam logic [6:0] IMAGE_READ  = 7'd0;
    localparam logic [6:0] LOG_READ    = 7'd84;
    localparam logic [6:0] LINEAR_READ = 7'd20;

    // injection phases, counted from the start of the slot
    localparam logic [6:0] PRECHARGE_OFF = 7'd2;
    localparam logic [6:0] INJECT_START  = 7'd4;
    localparam logic [6:0] LINEAR_4_END  = INJECT_START + 7'd4;
    localparam logic [6:0] LINEAR_12_END = INJECT_START + 7'd12;

    // A log injection ends a cycle after SHS falls, so the signal is held before the current
    // stops, and cal_pre rises a cycle after any injection ends, so MPRE and MCAL never share
    // the current. Level-shifter skew (up to 10 ns) would otherwise pick the order.
    localparam logic [6:0] LOG_END       = LOG_READ + SHS_END + 7'd1;
    localparam logic [6:0] GUARD         = 7'd1;

    // The counters run one cycle ahead of the outputs: the edge that loads the
    // outputs of a cycle also moves the counters on to the next one.
    logic [6:0] cycle;
    logic [3:0] slot;
    logic [2:0] frame_mode;

    logic        frame_start;
    logic [2:0]  requested;
    logic [2:0]  current;
    logic [6:0]  read_start;
    logic [6:0]  inject_end;
    logic [6:0]  precharge_end;
    logic        calibrating;
    logic [6:0]  read_phase;
    logic        reading;
    logic [15:0] row_select;

    logic select_next;
    logic shs_next;
    logic shr_next;
    logic reset_next;
    logic inject_next;
    logic precharge_next;
    logic valid_next;

    // mode of the cycle being decoded
    always_comb begin
        frame_start = (cycle == '0) && (slot == '0);
        requested   = (mode > LINEAR_12) ? IMAGE : mode;
        current     = frame_start ? requested : frame_mode;

        case (current)
            LOG_LOW, LOG_HIGH: begin
                read_start = LOG_READ;
                inject_end = LOG_END;
            end
            LINEAR_4: begin
                read_start = LINEAR_READ;
                inject_end = LINEAR_4_END;
            end
            LINEAR_12: begin
                read_start = LINEAR_READ;
                inject_end = LINEAR_12_END;
            end
            default: begin
                read_start = IMAGE_READ;
                inject_end = '0;
            end
        endcase
        calibrating   = current != IMAGE;
        precharge_end = calibrating ? inject_end + GUARD : '0;
    end

    // slot decode
    always_comb begin
        reading    = cycle >= read_start;
        read_phase = cycle - read_start;
        row_select = 16'b1 << slot;

        select_next    = reading && (read_phase < SELECT_END);
        shs_next       = reading && (read_phase < SHS_END);
        shr_next       = reading && (read_phase >= RESET_START) && (read_phase < SHR_END);
        reset_next     = (reading && (read_phase >= RESET_START) && (read_phase < RESET_END))
                      || (calibrating && (cycle < INJECT_START));
        inject_next    = cycle < inject_end;
        precharge_next = !((cycle >= PRECHARGE_OFF) && (cycle < precharge_end));
        valid_next     = reading && (read_phase >= SELECT_END);
    end

    // reset synchroniser, asserted at once and released on the second clock edge
    logic [1:0] reset_sync;
    logic       core_reset;

    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            reset_sync <= 2'b11;
        else
            reset_sync <= {reset_sync[0], 1'b0};
    end

    assign core_reset = reset_sync[1];

    // counters and frame mode
    always_ff @(posedge clk or posedge core_reset) begin
        if (core_reset) begin
            cycle      <= '0;
            slot       <= '0;
            frame_mode <= IMAGE;
        end else begin
            if (cycle == LAST_CYCLE) begin
                cycle <= '0;
                slot  <= slot + 4'd1;
            end else begin
                cycle <= cycle + 7'd1;
            end
            frame_mode <= current;
        end
    end

    // registered control lines
    always_ff @(posedge clk or posedge core_reset) begin
        if (core_reset) begin
            rst_n   <= '1;
            sel_n   <= '1;
            // The dummy row holds the column in reset too: an idle column falls towards 0 V,
            // where every pixel's native select conducts.
            park_n  <= 1'b0;
            cal_en  <= '0;
            shs     <= 1'b0;
            shr     <= 1'b0;
            cal_lo  <= 1'b0;
            cal_hi  <= 1'b0;
            cal_pre <= 1'b0;
            valid   <= 1'b0;
            row     <= '0;
        end else begin
            rst_n   <= reset_next ? ~row_select : '1;
            sel_n   <= select_next ? ~row_select : '1;
            park_n  <= select_next;
            cal_en  <= inject_next ? row_select : '0;
            shs     <= shs_next;
            shr     <= shr_next;
            cal_lo  <= current != LOG_HIGH;
            cal_hi  <= current == LOG_HIGH;
            cal_pre <= precharge_next;
            valid   <= valid_next;
            row     <= slot;
        end
    end

endmodule
