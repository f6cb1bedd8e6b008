// iglrefcal SAR testbench

`timescale 1ns / 1ps

module iglrefcal_sar_tb;

    // DAC step at tt from the dac bench, in mV
    localparam real STEP_MV = 0.58;
    localparam int MID_SCALE = 32;
    localparam real PERIOD_NS = 1000.0;

    // Sequence in rising edges after the release of rst_n
    localparam int CAL_RISE_EDGE = 48;
    localparam int EDGES_PER_BIT = 4;
    localparam int SETTLE_EDGES = 8;
    localparam int HOLD_EDGES = 24;
    localparam int DONE_EDGE = CAL_RISE_EDGE + 6 * EDGES_PER_BIT + SETTLE_EDGES;
    localparam logic [5:0] UNTRIMMED = 6'b100000;

    // The comparator settles 2.75 periods after a change of code or CAL. A first
    // flop that samples on the falling edge before its rising edge, or earlier,
    // reads the decision of the previous code.
    localparam real SETTLE_NS = 2750.0;

    // In window mode the comparator is right only within a quarter period of the
    // rising edge 3 periods after the change, and wrong before and after it, so a
    // capture moved by one edge either way flips the decision.
    localparam real WINDOW_OPEN_NS = 2750.0;
    localparam real WINDOW_CLOSE_NS = 3250.0;

    localparam int MAX_PERIODS = 200000;
    localparam int MAX_PRINTED = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp;
    logic       cal;
    logic [5:0] trim;
    logic       done;
    logic [5:0] vtrim = UNTRIMMED;
    logic [5:0] vsel;

    iglrefcal_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .vtrim (vtrim),
        .cal   (cal),
        .trim  (trim),
        .done  (done),
        .vsel  (vsel)
    );

    // Clock that a case can stop at either level
    bit clock_running = 1'b1;

    always begin
        #(PERIOD_NS / 2.0);
        if (clock_running) clk = ~clk;
    end

    // Comparator on the effective input of the buffer
    // CMP is high while the effective input is below zero. The offset is referred
    // to the held position of the half-size unit, which CAL moves down half a step.
    real  offset_mv = 0.0;
    bit   window_mode = 1'b0;
    logic settled_cmp = 1'b0;
    logic window_cmp = 1'b0;

    function automatic logic comparator(input logic [5:0] code, input logic cal_level);
        real effective_mv;
        effective_mv = offset_mv + (int'(code) - MID_SCALE) * STEP_MV;
        if (cal_level === 1'b1) effective_mv = effective_mv - STEP_MV / 2.0;
        return effective_mv < 0.0;
    endfunction

    always @(trim or cal or offset_mv) begin
        settled_cmp <= #(SETTLE_NS) comparator(trim, cal);
        window_cmp <= !comparator(trim, cal);
        window_cmp <= #(WINDOW_OPEN_NS) comparator(trim, cal);
        window_cmp <= #(WINDOW_CLOSE_NS) !comparator(trim, cal);
    end

    assign cmp = window_mode ? window_cmp : settled_cmp;

    // Checks
    int checks = 0;
    int failures = 0;
    int group_failures = 0;
    int group_cases = 0;
    string case_name = "start";

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            group_failures++;
            if (failures <= MAX_PRINTED)
                $display("FAIL %s at %0.1f us: %s", case_name, $realtime / 1000.0, what);
        end
    endtask

    function automatic string outputs();
        return $sformatf("cal %b trim %b done %b vsel %b", cal, trim, done, vsel);
    endfunction

    // Outputs move only on rising edges
    logic [13:0] phase_outputs;
    bit         phase_valid = 1'b0;

    always @(posedge rst_n or negedge rst_n) phase_valid = 1'b0;

    always @(posedge clk or negedge clk) begin
        if (phase_valid && rst_n === 1'b1)
            check({vsel, done, cal, trim} === phase_outputs,
                  $sformatf("outputs moved between clock edges (%s)", outputs()));
        #1;
        phase_outputs = {vsel, done, cal, trim};
        phase_valid = (rst_n === 1'b1);
    end

    // Synchroniser flops, probed inside the design
    logic cmp_at_edge;
    logic sync_before_edge;

    always @(posedge clk) begin
        cmp_at_edge = cmp;
        sync_before_edge = dut.cmp_sync;
        #1;
        if (rst_n === 1'b1) begin
            check(dut.cmp_capture === cmp_at_edge, "first flop takes CMP on the rising edge");
            check(dut.cmp_sync === sync_before_edge, "second flop holds through the rising edge");
        end
    end

    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1)
            check(dut.cmp_sync === dut.cmp_capture, "second flop takes the first on the falling edge");
    end

    // Trim stage and output tap
    // vsel takes the stage on an edge where CAL_DONE was low before it, and must hold
    // on an edge where CAL_DONE was high, because VREF must not move under CAL_DONE.
    logic [5:0] pins_at_edge;
    logic [5:0] stage_before_edge = UNTRIMMED;
    logic [5:0] vsel_before_edge;
    logic       done_before_edge;

    always @(negedge rst_n) stage_before_edge = UNTRIMMED;

    always @(posedge clk) begin
        pins_at_edge = vtrim;
        vsel_before_edge = vsel;
        done_before_edge = done;
        #1;
        if (rst_n === 1'b1) begin
            check(dut.vtrim_sample === pins_at_edge,
                  $sformatf("stage %b takes VTRIM %b on the rising edge", dut.vtrim_sample, pins_at_edge));
            if (done_before_edge === 1'b1)
                check(vsel === vsel_before_edge,
                      $sformatf("vsel moved from %b to %b under a high CAL_DONE", vsel_before_edge, vsel));
            else
                check(vsel === stage_before_edge,
                      $sformatf("vsel %b takes the stage %b while CAL_DONE is low", vsel, stage_before_edge));
            stage_before_edge = pins_at_edge;
        end
    end

    // Planned moves of VTRIM, each a delay after a rising edge or after the previous move
    int         plan_edges[$];
    real        plan_delays[$];
    logic [5:0] plan_codes[$];
    logic [5:0] reset_pins = UNTRIMMED;

    task automatic plan(input int edge_number, input real delay_ns, input logic [5:0] code);
        plan_edges.push_back(edge_number);
        plan_delays.push_back(delay_ns);
        plan_codes.push_back(code);
    endtask

    task automatic drive_pins();
        int passed;
        int target;

        passed = 0;
        while (plan_edges.size() > 0) begin
            target = plan_edges.pop_front();
            while (passed < target) begin
                @(posedge clk);
                passed++;
            end
            #(plan_delays.pop_front());
            vtrim = plan_codes.pop_front();
        end
    endtask

    // Expected CAL_DONE from the stage and the edges on which vsel changed
    // From DONE_EDGE on, CAL_DONE rises on the eighth edge after the last change of vsel.
    // Once high, it falls on the edge after the stage took a code other than vsel.
    int         edge_index;
    int         last_change;
    logic [5:0] vsel_seen;
    logic [5:0] stage_seen;
    bit         done_expected;

    task automatic next_edge();
        logic [5:0] pins;
        bit         retrim;

        @(posedge clk);
        pins = vtrim;
        #1;
        edge_index++;
        retrim = done_expected && stage_seen !== vsel_seen;
        if (vsel !== vsel_seen) last_change = edge_index;
        done_expected = edge_index >= DONE_EDGE && last_change <= edge_index - SETTLE_EDGES && !retrim;
        vsel_seen = vsel;
        stage_seen = pins;
    endtask

    // Expected code, nearest to balance once the half-size unit is back in its held position
    function automatic int nearest_code(input real offset);
        int  best = 0;
        real best_error = 1.0e9;
        for (int code = 0; code < 64; code++) begin
            real error;
            error = offset + (code - MID_SCALE) * STEP_MV;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best = code;
                best_error = error;
            end
        end
        return best;
    endfunction

    // Assert rst_n in the high phase and release it in the low phase
    task automatic apply_reset();
        @(posedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #1;
        check(cal === 1'b0 && trim === 6'b100000 && done === 1'b0 && vsel === UNTRIMMED,
              $sformatf("reset values while rst_n is low (%s)", outputs()));
        vtrim = reset_pins;
        repeat (2) @(posedge clk);
        #1;
        check(vsel === UNTRIMMED, $sformatf("VTRIM %b ignored while rst_n is low (%s)", vtrim, outputs()));
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
    endtask

    // Follow one calibration edge by edge from the release of rst_n
    task automatic follow_calibration(input int expected);
        logic [5:0] trial;

        edge_index = 0;
        last_change = -DONE_EDGE;
        vsel_seen = UNTRIMMED;
        stage_seen = UNTRIMMED;
        done_expected = 1'b0;

        for (int index = 1; index < CAL_RISE_EDGE; index++) begin
            next_edge();
            check(cal === 1'b0 && trim === 6'b100000 && done === 1'b0,
                  $sformatf("wait, edge %0d (%s)", index, outputs()));
        end

        next_edge();
        check(cal === 1'b1 && trim === 6'b100000 && done === 1'b0,
              $sformatf("CAL rises on edge %0d (%s)", CAL_RISE_EDGE, outputs()));

        trial = 6'b100000;
        for (int position = 5; position >= 0; position--) begin
            for (int cycle = 1; cycle < EDGES_PER_BIT; cycle++) begin
                next_edge();
                check(cal === 1'b1 && trim === trial && done === 1'b0,
                      $sformatf("bit %0d, edge %0d after the trial: trial code %b held (%s)",
                                position, cycle, trial, outputs()));
            end

            next_edge();
            trial[position] = expected[position];
            if (position > 0) trial[position - 1] = 1'b1;
            check(trim === trial,
                  $sformatf("bit %0d decided on edge %0d after the trial: trim %b, expected %b",
                            position, EDGES_PER_BIT, trim, trial));
            check(cal === (position > 0) && done === 1'b0,
                  $sformatf("bit %0d decision edge: CAL (%s)", position, outputs()));
        end

        for (int index = 1; index < SETTLE_EDGES; index++) begin
            next_edge();
            check(cal === 1'b0 && trim === 6'(expected) && done === done_expected,
                  $sformatf("settling, edge %0d after CAL fell, CAL_DONE expected %b (%s)",
                            index, done_expected, outputs()));
        end

        next_edge();
        check(done === done_expected && cal === 1'b0,
              $sformatf("CAL_DONE %0d edges after CAL fell, expected %b (%s)",
                        SETTLE_EDGES, done_expected, outputs()));
        check(trim === 6'(expected),
              $sformatf("code found %0d, expected %0d for %0.4f mV", trim, expected, offset_mv));

        // Swing the comparator every cycle while the result must hold
        for (int index = 0; index < HOLD_EDGES; index++) begin
            offset_mv = (index % 2 == 0) ? 40.0 : -40.0;
            next_edge();
            check(done === done_expected && cal === 1'b0 && trim === 6'(expected),
                  $sformatf("result held, edge %0d after CAL_DONE, CAL_DONE expected %b (%s)",
                            index + 1, done_expected, outputs()));
        end

        // Fail a plan that moves VTRIM too late to see CAL_DONE rise again
        check(done_expected,
              $sformatf("case ends with CAL_DONE expected high (vsel last changed on edge %0d)", last_change));
    endtask

    task automatic calibrate(input string name, input real offset, input bit window);
        case_name = $sformatf("%s, offset %0.4f mV", name, offset);
        window_mode = window;
        offset_mv = offset;
        apply_reset();
        follow_calibration(nearest_code(offset));
        group_cases++;
    endtask

    // Calibration with VTRIM held at the given pins through the reset and then moved by the plan
    task automatic retrim(input string name, input real offset, input logic [5:0] pins, input bit window);
        case_name = $sformatf("%s, VTRIM %b, offset %0.4f mV", name, pins, offset);
        window_mode = window;
        offset_mv = offset;
        reset_pins = pins;
        apply_reset();
        fork
            follow_calibration(nearest_code(offset));
            drive_pins();
        join
        group_cases++;
    endtask

    // Reset asserted a given number of edges after release, then a whole calibration
    task automatic interrupt(input string name, input int edges, input real first, input real second);
        case_name = $sformatf("%s, reset on edge %0d", name, edges);
        window_mode = 1'b0;
        offset_mv = first;
        apply_reset();
        fork
            repeat (edges) @(posedge clk);
            drive_pins();
        join
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #1;
        check(cal === 1'b0 && trim === 6'b100000 && done === 1'b0 && vsel === UNTRIMMED,
              $sformatf("reset during the sequence clears at once (%s)", outputs()));
        offset_mv = second;
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        case_name = $sformatf("%s, after the reset, offset %0.4f mV", name, second);
        follow_calibration(nearest_code(second));
        group_cases++;
    endtask

    // Clock stopped at a given level for a while, a given number of edges after release
    task automatic pause(input string name, input int edges, input logic level, input real stop_ns,
                         input real offset);
        case_name = $sformatf("%s, clock stopped %s after edge %0d, offset %0.4f mV",
                              name, level ? "high" : "low", edges, offset);
        window_mode = 1'b0;
        offset_mv = offset;
        apply_reset();
        fork
            follow_calibration(nearest_code(offset));
            drive_pins();
            begin
                repeat (edges) @(posedge clk);
                if (level === 1'b0) @(negedge clk);
                #1;
                clock_running = 1'b0;
                #(stop_ns);
                check(clk === level, $sformatf("clock held %b during the stop", level));
                clock_running = 1'b1;
            end
        join
        group_cases++;
    endtask

    task automatic start_group(input string name);
        group_failures = 0;
        group_cases = 0;
        $display("%s", name);
    endtask

    task automatic end_group();
        $display("  %0d cases, %0d failed checks", group_cases, group_failures);
    endtask

    // Cases
    initial begin
        real boundary;

        $display("iglrefcal_sar testbench, step %0.2f mV", STEP_MV);

        start_group("offsets across the trim range");
        for (int index = -72; index <= 72; index++) begin
            reset_pins = 6'(index * 37);
            calibrate("sweep", index * 0.25, 1'b0);
        end
        end_group();

        // Boundary between codes c and c + 1, where the held level is half a step from balance
        start_group("offsets 1 uV either side of every code boundary");
        for (int code = 0; code < 63; code++) begin
            boundary = (MID_SCALE - 0.5 - code) * STEP_MV;
            reset_pins = 6'(code);
            calibrate("boundary", boundary + 0.001, 1'b0);
            reset_pins = ~6'(code);
            calibrate("boundary", boundary - 0.001, 1'b0);
        end
        reset_pins = UNTRIMMED;
        end_group();

        start_group("offsets at and beyond both ends of the range");
        calibrate("code 0 balanced", MID_SCALE * STEP_MV, 1'b0);
        calibrate("code 63 balanced", (MID_SCALE - 63) * STEP_MV, 1'b0);
        calibrate("half a step past code 0", (MID_SCALE + 0.5) * STEP_MV + 0.001, 1'b0);
        calibrate("half a step past code 63", (MID_SCALE - 63.5) * STEP_MV - 0.001, 1'b0);
        calibrate("far past code 0", 25.0, 1'b0);
        calibrate("far past code 63", -25.0, 1'b0);
        calibrate("positive rail", 900.0, 1'b0);
        calibrate("negative rail", -900.0, 1'b0);
        end_group();

        start_group("capture edge against a comparator right only near its capture edge");
        calibrate("window", 0.0, 1'b1);
        calibrate("window", 0.29, 1'b1);
        calibrate("window", -0.31, 1'b1);
        calibrate("window", 4.87, 1'b1);
        calibrate("window", -4.87, 1'b1);
        calibrate("window", 10.9, 1'b1);
        calibrate("window", -13.1, 1'b1);
        calibrate("window", 18.4, 1'b1);
        calibrate("window", -17.9, 1'b1);
        end_group();

        start_group("reset asserted during the sequence");
        interrupt("reset in the wait", 20, 3.0, -3.0);
        interrupt("reset as CAL rises", CAL_RISE_EDGE, -6.1, 6.1);
        interrupt("reset in the MSB trial", CAL_RISE_EDGE + 2, 9.7, -2.2);
        interrupt("reset mid-search", CAL_RISE_EDGE + 13, -11.3, 14.6);
        interrupt("reset on the LSB decision", CAL_RISE_EDGE + 24, 1.2, -1.2);
        interrupt("reset while settling", CAL_RISE_EDGE + 28, -0.4, 16.0);
        interrupt("reset after CAL_DONE", CAL_RISE_EDGE + 40, 7.7, -7.7);
        plan(CAL_RISE_EDGE + 37, 400.0, 6'b001100);
        interrupt("reset while settling on a new tap", CAL_RISE_EDGE + 41, 5.5, -9.9);
        reset_pins = 6'b010101;
        interrupt("reset with VTRIM trimmed", CAL_RISE_EDGE + 30, -2.9, 13.3);
        reset_pins = UNTRIMMED;
        end_group();

        start_group("clock stopped and restarted");
        pause("stop in the wait", 30, 1'b1, 37300.0, -8.8);
        pause("stop on a trial edge", CAL_RISE_EDGE + 8, 1'b1, 12100.0, 5.3);
        pause("stop before a capture edge", CAL_RISE_EDGE + 6, 1'b0, 20700.0, -12.4);
        pause("stop between capture and decision", CAL_RISE_EDGE + 15, 1'b1, 9100.0, 2.65);
        pause("stop before the LSB decision", CAL_RISE_EDGE + 23, 1'b0, 15500.0, -0.87);
        pause("stop while settling", CAL_RISE_EDGE + 27, 1'b0, 41000.0, 17.1);
        plan(DONE_EDGE + 4, 300.0, 6'b110110);
        pause("VTRIM moved while stopped", DONE_EDGE + 4, 1'b1, 20000.0, -4.4);
        plan(DONE_EDGE + 4, 700.0, 6'b011001);
        pause("VTRIM moved while stopped low", DONE_EDGE + 4, 1'b0, 20000.0, 8.05);
        end_group();

        // Pins move the given delay after the edge, so the stage takes them on the next
        // edge and vsel on the one after, or one edge later still if CAL_DONE was high
        start_group("VTRIM moved before, during and after the calibration");
        retrim("VTRIM set while rst_n is low", 2.3, 6'b010110, 1'b0);

        plan(0, 200.0, 6'b011011);
        retrim("VTRIM set just after the release", -1.7, UNTRIMMED, 1'b0);

        plan(19, 300.0, 6'b111111);
        plan(30, 999.0, 6'b000000);
        plan(CAL_RISE_EDGE - 1, 500.0, 6'b101010);
        retrim("VTRIM moved in the wait", 6.6, 6'b000111, 1'b0);

        plan(CAL_RISE_EDGE + 2, 250.0, 6'b110011);
        plan(CAL_RISE_EDGE + 9, 750.0, 6'b001100);
        plan(CAL_RISE_EDGE + 15, 2.0, 6'b111000);
        plan(DONE_EDGE - SETTLE_EDGES - 1, 500.0, 6'b000001);
        retrim("VTRIM moved in the search", -8.35, UNTRIMMED, 1'b0);

        plan(CAL_RISE_EDGE + 3, 500.0, 6'b000000);
        plan(CAL_RISE_EDGE + 7, 500.0, 6'b111111);
        plan(CAL_RISE_EDGE + 14, 999.0, 6'b010101);
        retrim("VTRIM moved in the search", 3.9, 6'b101010, 1'b1);

        plan(DONE_EDGE - SETTLE_EDGES - 2, 500.0, 6'b101110);
        retrim("VTRIM reaching vsel on the LSB decision edge", -6.15, 6'b010001, 1'b0);

        plan(DONE_EDGE - 6, 500.0, 6'b011111);
        retrim("VTRIM moved in the final settle", 11.2, 6'b100001, 1'b0);

        plan(DONE_EDGE - 6, 700.0, 6'b111000);
        plan(DONE_EDGE - 5, 300.0, 6'b100001);
        retrim("VTRIM pulse across one edge in the final settle", 4.1, 6'b100001, 1'b0);

        plan(DONE_EDGE - 3, 500.0, 6'b001110);
        retrim("VTRIM reaching vsel on the last edge before CAL_DONE", -10.4, 6'b110001, 1'b0);

        plan(DONE_EDGE - 6, 500.0, 6'b011111);
        plan(DONE_EDGE - 3, 999.0, 6'b011110);
        retrim("VTRIM moved twice in the final settle", -12.75, 6'b100001, 1'b0);

        plan(DONE_EDGE - 2, 2.0, 6'b000011);
        retrim("VTRIM moved on the edge before CAL_DONE", 0.6, 6'b110000, 1'b0);

        plan(DONE_EDGE - 1, 500.0, 6'b000011);
        retrim("VTRIM moved on the CAL_DONE edge", -0.6, 6'b110000, 1'b0);

        plan(DONE_EDGE + 5, 500.0, 6'b100101);
        retrim("VTRIM moved after CAL_DONE", 7.45, 6'b100000, 1'b0);

        plan(DONE_EDGE + 5, 2.0, 6'b100101);
        retrim("VTRIM moved just after an edge after CAL_DONE", -3.3, 6'b011010, 1'b0);

        plan(DONE_EDGE + 5, 999.0, 6'b100101);
        retrim("VTRIM moved just before an edge after CAL_DONE", 15.1, 6'b011010, 1'b0);

        plan(DONE_EDGE + 5, 100.0, 6'b111101);
        plan(DONE_EDGE + 9, 900.0, 6'b000010);
        retrim("VTRIM moved again within the settle after CAL_DONE", -5.05, 6'b001001, 1'b0);

        plan(DONE_EDGE + 5, 500.0, 6'b111101);
        plan(DONE_EDGE + 5 + SETTLE_EDGES - 1, 500.0, 6'b111100);
        retrim("VTRIM moved on the last edge before CAL_DONE rises again", 9.9, 6'b001001, 1'b0);

        plan(DONE_EDGE + 5, 500.0, 6'b000100);
        plan(DONE_EDGE + 6, 500.0, 6'b001000);
        plan(DONE_EDGE + 7, 500.0, 6'b010000);
        retrim("VTRIM moved on three edges in a row after CAL_DONE", -14.2, 6'b000010, 1'b0);

        plan(DONE_EDGE + 5, 500.0, 6'b101101);
        plan(DONE_EDGE + 5 + SETTLE_EDGES, 500.0, 6'b101100);
        retrim("VTRIM reaching vsel again on the last edge before CAL_DONE rises", 12.6, 6'b010011, 1'b0);

        plan(DONE_EDGE + 5, 300.0, 6'b110101);
        retrim("VTRIM written with its own code after CAL_DONE", 1.45, 6'b110101, 1'b0);

        plan(DONE_EDGE + 5, 700.0, 6'b001011);
        plan(DONE_EDGE + 6, 300.0, 6'b110100);
        retrim("VTRIM pulse across one edge after CAL_DONE", -2.05, 6'b110100, 1'b0);

        plan(DONE_EDGE + 5, 300.0, 6'b001010);
        plan(DONE_EDGE + 5, 400.0, 6'b110101);
        retrim("VTRIM pulse between two edges after CAL_DONE", -1.45, 6'b110101, 1'b0);
        end_group();

        $display("summary: checks %0d failures %0d", checks, failures);
        $finish;
    end

    initial begin
        #(MAX_PERIODS * PERIOD_NS);
        $display("watchdog: no summary after %0d periods", MAX_PERIODS);
        $finish;
    end

endmodule
