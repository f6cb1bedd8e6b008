// iglrefcal offset calibration SAR

module iglrefcal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [5:0] vtrim,
    output logic       cal,
    output logic [5:0] trim,
    output logic       done,
    output logic [5:0] vsel
);

    localparam int WAIT_CYCLES = 48;
    localparam int SETTLE_CYCLES = 8;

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
        if (!rst_n) vtrim_sample <= 6'b100000;
        else        vtrim_sample <= vtrim;
    end

    assign vtrim_changed = (vtrim_sample != vsel);

    // Register the output tap
    // The tap is held while CAL_DONE is high, so VREF never moves under it. A new
    // code clears CAL_DONE first and reaches the tap one edge later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                 vsel <= 6'b100000;
        else if (state != FINISHED) vsel <= vtrim_sample;
    end

    // Sequence the wait, search and settle phases
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= WAITING;
            count     <= '0;
            bit_index <= 3'd5;
            cycle     <= '0;
            trim      <= 6'b100000;
            cal       <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                WAITING: begin
                    if (count == 6'(WAIT_CYCLES - 1)) begin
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
                    if (cycle == 2'd3) begin
                        trim[bit_index] <= cmp_sync;
                        if (bit_index == 3'd0) begin
                            cal   <= 1'b0;
                            state <= SETTLING;
                        end else begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                // Restart the count on every change of the tap
                SETTLING: begin
                    if (vtrim_changed) begin
                        count <= '0;
                    end else if (count == 6'(SETTLE_CYCLES - 1)) begin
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

endmodule
