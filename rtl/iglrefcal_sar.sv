// iglrefcal offset calibration SAR

module iglrefcal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    input  logic [5:0] vtrim,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done,
    output logic [5:0] vsel,
    output logic       sleep
);

    localparam int WAIT_CYCLES = 48;
    localparam int WAKE_CYCLES = 32;
    localparam int SETTLE_CYCLES = 8;
    localparam logic [5:0] MID_SCALE = 6'b100000;

    typedef enum logic [1:0] {
        WAITING,
        SEARCHING,
        SETTLING,
        FINISHED
    } state_t;

    state_t     state;
    logic [5:0] count;
    logic [2:0] bit_index;
    logic [1:0] cycle;
    logic       cmp_capture;
    logic       cmp_sync;
    logic [5:0] vtrim_sample;
    logic       vtrim_changed;
    logic       sleep_hold;
    logic       sleep_clear_n;
    logic       sequence_rst_n;
    logic       waking;
    logic       deciding;
    logic       finishing;
    logic       calibrated;

    // Synchronise the release of power-down
    // PD sets both flops at once, with or without a clock, and they clear on the
    // second rising edge that finds PD low. RST_N clears them only while PD is low,
    // so a PD held through a reset keeps them set and a PD that falls inside a
    // reset clears them at once. The analog side then wakes during the reset, which
    // is safe because every release of RST_N runs the whole sequence, whose wait
    // covers the core's start-up.
    assign sleep_clear_n = rst_n | pd;

    always_ff @(posedge clk or posedge pd or negedge sleep_clear_n) begin
        if (pd)                  {sleep, sleep_hold} <= 2'b11;
        else if (!sleep_clear_n) {sleep, sleep_hold} <= 2'b00;
        else                     {sleep, sleep_hold} <= {sleep_hold, 1'b0};
    end

    assign waking = sleep && !sleep_hold;

    // Synchronise the comparator
    // The second flop runs on the falling edge, so a decision on a rising edge
    // reads the comparator as it was one full cycle earlier.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) cmp_capture <= 1'b0;
        else        cmp_capture <= cmp;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) cmp_sync <= 1'b0;
        else        cmp_sync <= cmp_capture;
    end

    // Sample the trim pins
    // Only this stage reads the pins, because a pin that moves at a clock edge
    // could reach some flops and not others.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) vtrim_sample <= MID_SCALE;
        else        vtrim_sample <= vtrim;
    end

    assign vtrim_changed = (vtrim_sample != vsel);

    // Register the output tap
    // The tap is held while CAL_DONE is high, so VREF never moves under it. A new
    // code clears CAL_DONE first and reaches the tap one edge later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                 vsel <= MID_SCALE;
        else if (state != FINISHED) vsel <= vtrim_sample;
    end

    // Sequence the wait, search and settle phases
    // The sleep flop resets the sequencer as RST_N does, so CAL and CAL_DONE fall
    // as soon as PD rises, and the sequence starts again on the edge after the
    // flop clears.
    assign sequence_rst_n = rst_n && !sleep;
    assign deciding = (state == SEARCHING) && (cycle == 2'd3);
    assign finishing = (state == SETTLING) && !vtrim_changed && (count == 6'(SETTLE_CYCLES - 1));

    always_ff @(posedge clk or negedge sequence_rst_n) begin
        if (!sequence_rst_n) begin
            state     <= WAITING;
            count     <= '0;
            bit_index <= 3'd5;
            cycle     <= '0;
            cal       <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                // Skip the search after a wake with a calibrated code
                // The wake ends in the settle phase, so a tap that moves late in it still
                // gets its 8 cycles before CAL_DONE.
                WAITING: begin
                    if (calibrated && count == 6'(WAKE_CYCLES - SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        state <= SETTLING;
                    end else if (count == 6'(WAIT_CYCLES - 1)) begin
                        count <= '0;
                        cal   <= 1'b1;
                        state <= SEARCHING;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                // Decide on the fourth edge after the trial bit was set
                SEARCHING: begin
                    cycle <= cycle + 2'd1;
                    if (deciding) begin
                        if (bit_index == 3'd0) begin
                            cal   <= 1'b0;
                            state <= SETTLING;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                // Restart the count on every change of the tap
                SETTLING: begin
                    if (vtrim_changed) begin
                        count <= '0;
                    end else if (finishing) begin
                        done  <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                // Settle again on a new tap without a new search
                // The count keeps its end value, so a code that is gone again before it
                // reaches the tap clears CAL_DONE for one cycle only.
                default: begin
                    if (vtrim_changed) begin
                        done  <= 1'b0;
                        state <= SETTLING;
                    end else begin
                        state <= FINISHED;
                    end
                end
            endcase
        end
    end

    // Hold the code through power-down
    // An uncalibrated code returns to mid-scale on the edge that clears the sleep
    // flop, so the whole sequence that follows starts its wait there.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim <= MID_SCALE;
        end else if (waking && !calibrated) begin
            trim <= MID_SCALE;
        end else if (deciding) begin
            trim[bit_index] <= cmp_sync;
            if (bit_index != 3'd0) trim[bit_index - 3'd1] <= 1'b1;
        end
    end

    // Mark the code calibrated once a sequence ends awake
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)         calibrated <= 1'b0;
        else if (finishing) calibrated <= 1'b1;
    end

endmodule
