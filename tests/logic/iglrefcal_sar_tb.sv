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
    localparam int WAKE_EDGE = 32;
    localparam logic [5:0] UNTRIMMED = 6'b100000;
    localparam logic [5:0] MID_CODE = 6'b100000;

    // The comparator settles 2.75 periods after a change of code or CAL. A first
    // flop that samples on the falling edge before its rising edge, or earlier,
    // reads the decision of the previous code.
    localparam real SETTLE_NS = 2750.0;

    // In window mode the comparator is right only within a quarter period of the
    // rising edge 3 periods after the change, and wrong before and after it, so a
    // capture moved by one edge either way flips the decision.
    localparam real WINDOW_OPEN_NS = 2750.0;
    localparam real WINDOW_CLOSE_NS = 3250.0;

    // The core restarts within 11.9 us at slow once the sleep flop clears, and OUT
    // sits at 0 V until then, so CMP reads high.
    localparam real DEAD_NS = 12000.0;

    localparam int MAX_PERIODS = 200000;
    localparam int MAX_PRINTED = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b0;
    logic       cmp;
    logic       cal;
    logic [5:0] trim;
    logic       done;
    logic [5:0] vtrim = UNTRIMMED;
    logic [5:0] vsel;
    logic       sleep;

    iglrefcal_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .cmp   (cmp),
        .vtrim (vtrim),
        .cal   (cal),
        .trim  (trim),
        .done  (done),
        .vsel  (vsel),
        .sleep (sleep)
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

    // Dead core while the analog side sleeps and until it has restarted
    // Each wake schedules its own number, so a wake that follows a short sleep
    // still sees its own revival event.
    bit   core_alive = 1'b1;
    int   wakes = 0;
    int   revive = 0;
    logic sleep_seen = 1'b0;
    real  woke_ns = 0.0;

    always @(sleep) begin
        if (sleep === 1'b1) begin
            core_alive = 1'b0;
        end else if (sleep === 1'b0 && sleep_seen === 1'b1) begin
            woke_ns = $realtime;
            wakes++;
            revive <= #(DEAD_NS) wakes;
        end
        sleep_seen = sleep;
    end

    always @(revive)
        if (sleep === 1'b0 && $realtime >= woke_ns + DEAD_NS - 0.001) core_alive = 1'b1;

    assign cmp = !core_alive ? 1'b1 : window_mode ? window_cmp : settled_cmp;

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
        return $sformatf("cal %b trim %b done %b vsel %b sleep %b", cal, trim, done, vsel, sleep);
    endfunction

    // Outputs move only on rising edges and on a rise of PD
    logic [14:0] phase_outputs;
    bit          phase_valid = 1'b0;

    always @(posedge rst_n or negedge rst_n) phase_valid = 1'b0;

    always @(posedge clk or negedge clk) begin
        if (phase_valid && rst_n === 1'b1)
            check({sleep, vsel, done, cal, trim} === phase_outputs,
                  $sformatf("outputs moved between clock edges (%s)", outputs()));
        #1;
        phase_outputs = {sleep, vsel, done, cal, trim};
        phase_valid = (rst_n === 1'b1);
    end

    // PD sets the sleep flop, clears CAL and CAL_DONE and keeps the code and the tap
    always @(posedge pd) begin
        logic [5:0] trim_before;
        logic [5:0] vsel_before;

        trim_before = trim;
        vsel_before = vsel;
        #1;
        check(sleep === 1'b1 && done === 1'b0 && cal === 1'b0,
              $sformatf("PD rising sets sleep and clears CAL and CAL_DONE at once (%s)", outputs()));
        check(trim === trim_before && vsel === vsel_before,
              $sformatf("PD rising keeps trim %b and vsel %b (%s)", trim_before, vsel_before, outputs()));
        check(dut.state === 2'd0 && dut.count === 6'd0,
              $sformatf("PD rising returns the sequencer to its wait (state %0d count %0d)", dut.state, dut.count));
        phase_outputs = {sleep, vsel, done, cal, trim};
    end

    // CAL and CAL_DONE never rise while asleep, even between clock edges
    always @(done or cal)
        if (sleep === 1'b1 && (done === 1'b1 || cal === 1'b1))
            check(1'b0, $sformatf("CAL or CAL_DONE rose while asleep (%s)", outputs()));

    // Sleep flop
    // PD sets it, and it clears on the second rising edge that finds PD low, or at
    // once while RST_N is low.
    logic sleep_model = 1'b0;
    int   low_edges = 0;

    always @(posedge pd) begin
        sleep_model = 1'b1;
        low_edges = 0;
    end

    always @(negedge pd or negedge rst_n) begin
        if (pd === 1'b0 && rst_n === 1'b0) sleep_model = 1'b0;
        #1;
        check(sleep === sleep_model, $sformatf("sleep %b, expected %b after PD or RST_N fell", sleep, sleep_model));
    end

    always @(posedge clk) begin
        logic       pd_at_edge;
        logic       asleep_before_edge;
        logic [5:0] trim_before_edge;

        pd_at_edge = pd;
        asleep_before_edge = sleep;
        trim_before_edge = trim;
        #1;
        if (sleep_model === 1'b1 && pd_at_edge === 1'b0) begin
            low_edges++;
            if (low_edges == 2) sleep_model = 1'b0;
        end
        check(sleep === sleep_model, $sformatf("sleep %b on a rising edge, expected %b", sleep, sleep_model));
        if (sleep === 1'b1) begin
            check(done === 1'b0 && cal === 1'b0,
                  $sformatf("CAL and CAL_DONE low while asleep (%s)", outputs()));
            check(dut.state === 2'd0 && dut.count === 6'd0,
                  $sformatf("sequencer held in its wait while asleep (state %0d count %0d)", dut.state, dut.count));
            if (asleep_before_edge === 1'b1 && rst_n === 1'b1)
                check(trim === trim_before_edge,
                      $sformatf("code %b kept while asleep (%s)", trim_before_edge, outputs()));
        end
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
    int         done_edge;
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
        done_expected = edge_index >= done_edge && last_change <= edge_index - SETTLE_EDGES && !retrim;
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
        check(cal === 1'b0 && trim === 6'b100000 && done === 1'b0 && vsel === UNTRIMMED && sleep === pd,
              $sformatf("reset values while rst_n is low (%s)", outputs()));
        vtrim = reset_pins;
        repeat (2) @(posedge clk);
        #1;
        check(vsel === UNTRIMMED, $sformatf("VTRIM %b ignored while rst_n is low (%s)", vtrim, outputs()));
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
    endtask

    // Follow one sequence edge by edge from the release of rst_n or of the sleep flop
    // A wake with a calibrated code holds it and raises CAL_DONE on edge WAKE_EDGE
    // without a search. The stage is the code that the trim stage holds at the start.
    task automatic follow_sequence(input int expected, input bit wake, input logic [5:0] stage);
        logic [5:0] trial;

        edge_index = 0;
        done_edge = wake ? WAKE_EDGE : DONE_EDGE;
        last_change = -DONE_EDGE;
        vsel_seen = vsel;
        stage_seen = stage;
        done_expected = 1'b0;

        if (wake) begin
            for (int index = 1; index < WAKE_EDGE; index++) begin
                next_edge();
                check(cal === 1'b0 && trim === 6'(expected) && done === done_expected,
                      $sformatf("wake, edge %0d, held code %b, CAL_DONE expected %b (%s)",
                                index, 6'(expected), done_expected, outputs()));
            end

            next_edge();
            check(done === done_expected && cal === 1'b0 && trim === 6'(expected),
                  $sformatf("CAL_DONE on edge %0d of the wake, expected %b (%s)", WAKE_EDGE, done_expected, outputs()));
        end else begin
            for (int index = 1; index < CAL_RISE_EDGE; index++) begin
                next_edge();
                check(cal === 1'b0 && trim === MID_CODE && done === 1'b0,
                      $sformatf("wait, edge %0d (%s)", index, outputs()));
            end

            next_edge();
            check(cal === 1'b1 && trim === MID_CODE && done === 1'b0,
                  $sformatf("CAL rises on edge %0d (%s)", CAL_RISE_EDGE, outputs()));

            trial = MID_CODE;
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
        end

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

    task automatic follow_calibration(input int expected);
        follow_sequence(expected, 1'b0, UNTRIMMED);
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

    // Name a stop of the clock in a case name
    function automatic string stopped(input real stop_ns);
        if (stop_ns > 0.0) return " with the clock stopped";
        return "";
    endfunction

    // Raise PD a delay after the current time for a given time
    // With stop_ns above 0 the clock stops as PD rises and runs again stop_ns later,
    // so a pulse shorter than stop_ns comes and goes without a clock edge.
    task automatic sleep_for(input real delay_ns, input real high_ns, input real stop_ns, output logic [5:0] held);
        #(delay_ns);
        if (stop_ns > 0.0) clock_running = 1'b0;
        held = trim;
        pd = 1'b1;
        #(high_ns);
        pd = 1'b0;
        if (stop_ns > 0.0) begin
            if (stop_ns > high_ns) #(stop_ns - high_ns);
            check(sleep === 1'b1 && done === 1'b0 && cal === 1'b0 && trim === held,
                  $sformatf("asleep with the clock stopped after PD fell (%s)", outputs()));
            clock_running = 1'b1;
        end
    endtask

    // Wait for the sleep flop to clear after PD has fallen
    // It stays set through the first rising edge that finds PD low and clears on the
    // second, where an uncalibrated code returns to mid-scale.
    task automatic await_wake(input logic [5:0] held, input bit calibrated);
        @(posedge clk);
        #1;
        check(sleep === 1'b1 && done === 1'b0 && cal === 1'b0 && trim === held,
              $sformatf("asleep on the first edge after PD fell (%s)", outputs()));
        @(posedge clk);
        #1;
        check(sleep === 1'b0 && done === 1'b0 && cal === 1'b0,
              $sformatf("sleep flop clear on the second edge after PD fell (%s)", outputs()));
        check(trim === (calibrated ? held : MID_CODE),
              $sformatf("code %b as the sleep flop clears, expected %b", trim, calibrated ? held : MID_CODE));
    endtask

    // Follow the wake, a held code or a whole calibration against the given offset
    task automatic wake(input logic [5:0] held, input bit calibrated, input real offset);
        offset_mv = offset;
        await_wake(held, calibrated);
        follow_sequence(calibrated ? int'(held) : nearest_code(offset), calibrated, pins_at_edge);
        check(trim !== 6'b111111 || nearest_code(offset) == 63,
              $sformatf("code 111111 after the wake for %0.4f mV", offset));
    endtask

    // Run edges after the release, with a whole checked calibration first when they reach past it
    task automatic run_edges(input int edges, input real offset);
        if (edges >= DONE_EDGE + HOLD_EDGES) begin
            follow_calibration(nearest_code(offset));
            repeat (edges - DONE_EDGE - HOLD_EDGES) @(posedge clk);
        end else begin
            repeat (edges) @(posedge clk);
        end
    endtask

    // Calibration from a reset with PD raised a delay after a given edge, then the wake
    // A PD raised once CAL_DONE has risen finds the code calibrated, so the wake keeps
    // it. An earlier PD leads to a whole new calibration against the second offset.
    task automatic power_down(input string name, input int edges, input real delay_ns, input real high_ns,
                              input real stop_ns, input real first, input real second);
        logic [5:0] held;
        bit         calibrated;

        case_name = $sformatf("%s, PD %0.0f ns after edge %0d for %0.0f ns%s, offsets %0.4f and %0.4f mV",
                              name, delay_ns, edges, high_ns, stopped(stop_ns), first, second);
        window_mode = 1'b0;
        offset_mv = first;
        apply_reset();
        fork
            begin
                run_edges(edges, first);
                calibrated = edges >= DONE_EDGE;
                sleep_for(delay_ns, high_ns, stop_ns, held);
                if (calibrated)
                    check(held === 6'(nearest_code(first)),
                          $sformatf("code %b held at PD, expected %0d", held, nearest_code(first)));
                wake(held, calibrated, second);
            end
            drive_pins();
        join
        group_cases++;
    endtask

    // As power_down, with PD raised again a given number of edges after the first wake
    task automatic power_down_twice(input string name, input int edges, input real high_ns, input int again,
                                    input real again_high_ns, input real first, input real second,
                                    input real third);
        logic [5:0] held;
        bit         calibrated;

        case_name = $sformatf("%s, PD after edge %0d and %0d edges after the wake, offsets %0.4f, %0.4f and %0.4f mV",
                              name, edges, again, first, second, third);
        window_mode = 1'b0;
        offset_mv = first;
        apply_reset();
        fork
            begin
                run_edges(edges, first);
                calibrated = edges >= DONE_EDGE;
                sleep_for(300.0, high_ns, 0.0, held);
                offset_mv = second;
                await_wake(held, calibrated);
                repeat (again) @(posedge clk);
                calibrated = calibrated || again >= DONE_EDGE;
                sleep_for(600.0, again_high_ns, 0.0, held);
                if (calibrated)
                    check(held === 6'(nearest_code(edges >= DONE_EDGE ? first : second)),
                          $sformatf("code %b held at the second PD", held));
                wake(held, calibrated, third);
            end
            drive_pins();
        join
        group_cases++;
    endtask

    // Reset applied and released with PD high, PD falling a delay after a given edge
    // With stop_ns above 0 the clock stops before PD falls and runs again stop_ns later.
    task automatic reset_asleep(input string name, input int edges, input real delay_ns, input real stop_ns,
                                input real offset);
        case_name = $sformatf("%s, PD falling %0.0f ns after edge %0d%s, offset %0.4f mV", name, delay_ns,
                              edges, stopped(stop_ns), offset);
        window_mode = 1'b0;
        offset_mv = offset;
        @(posedge clk);
        #(100.0);
        pd = 1'b1;
        apply_reset();
        fork
            begin
                repeat (edges) begin
                    @(posedge clk);
                    #1;
                    check(sleep === 1'b1 && cal === 1'b0 && done === 1'b0 && trim === MID_CODE,
                          $sformatf("no search while PD is high after the release (%s)", outputs()));
                end
                #(delay_ns - 1.0);
                if (stop_ns > 0.0) clock_running = 1'b0;
                pd = 1'b0;
                if (stop_ns > 0.0) begin
                    #(stop_ns);
                    clock_running = 1'b1;
                end
                wake(MID_CODE, 1'b0, offset);
            end
            drive_pins();
        join
        group_cases++;
    endtask

    // PD raised and lowered while RST_N is low, then a whole calibration from the release
    task automatic reset_with_pulse(input string name, input real rise_ns, input real high_ns, input real offset);
        case_name = $sformatf("%s, PD for %0.0f ns inside the reset, offset %0.4f mV", name, high_ns, offset);
        window_mode = 1'b0;
        offset_mv = offset;
        @(posedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #(rise_ns);
        pd = 1'b1;
        #(high_ns);
        pd = 1'b0;
        #1;
        check(sleep === 1'b0, $sformatf("sleep clears at once when PD falls inside the reset (%s)", outputs()));
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        follow_calibration(nearest_code(offset));
        group_cases++;
    endtask

    // RST_N pulsed while asleep after a calibration, so the wake runs a whole calibration
    task automatic reset_in_sleep(input string name, input int edges, input real first, input real second);
        logic [5:0] held;

        case_name = $sformatf("%s, offsets %0.4f and %0.4f mV", name, first, second);
        window_mode = 1'b0;
        offset_mv = first;
        apply_reset();
        run_edges(edges, first);
        #(300.0);
        pd = 1'b1;
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #1;
        check(sleep === 1'b1 && trim === MID_CODE && vsel === UNTRIMMED && done === 1'b0,
              $sformatf("reset while asleep keeps sleep and clears the code (%s)", outputs()));
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #(400.0);
        pd = 1'b0;
        wake(MID_CODE, 1'b0, second);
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

        // PD pulses while the clock is stopped
        start_group("PD with the clock stopped");
        power_down("after CAL_DONE, clock high", DONE_EDGE + HOLD_EDGES, 300.0, 2000.0, 9000.0, 4.3, 0.0);
        power_down("after CAL_DONE, clock low", DONE_EDGE + HOLD_EDGES + 3, 700.0, 400.0, 5000.0, -9.6, 0.0);
        power_down("after CAL_DONE, 5 ns pulse", DONE_EDGE + HOLD_EDGES, 250.0, 5.0, 3000.0, 12.1, 0.0);
        power_down("after CAL_DONE, long stop", DONE_EDGE + HOLD_EDGES + 1, 600.0, 150000.0, 200000.0, -1.3, 0.0);
        power_down("in the wait", 17, 400.0, 1200.0, 6000.0, 2.2, -5.7);
        power_down("in the search", CAL_RISE_EDGE + 10, 600.0, 1500.0, 4000.0, 7.5, -3.35);
        power_down("before the LSB decision", CAL_RISE_EDGE + 23, 200.0, 300.0, 2500.0, -2.6, 10.2);
        power_down("while settling", DONE_EDGE - 4, 800.0, 700.0, 7000.0, 0.95, -15.4);
        end_group();

        // PD pulses shorter than a clock cycle
        start_group("PD pulse shorter than a clock cycle");
        power_down("after CAL_DONE, high phase", DONE_EDGE + HOLD_EDGES, 50.0, 400.0, 0.0, 6.7, 0.0);
        power_down("after CAL_DONE, low phase", DONE_EDGE + HOLD_EDGES, 550.0, 400.0, 0.0, -6.7, 0.0);
        power_down("after CAL_DONE, across a falling edge", DONE_EDGE + HOLD_EDGES, 300.0, 400.0, 0.0, 3.05, 0.0);
        power_down("after CAL_DONE, 20 ns", DONE_EDGE + HOLD_EDGES + 2, 980.0 - 20.0, 20.0, 0.0, -11.6, 0.0);
        power_down("just after CAL_DONE", DONE_EDGE, 100.0, 400.0, 0.0, 8.8, 0.0);
        power_down("on the edge before CAL_DONE", DONE_EDGE - 1, 990.0 - 400.0, 400.0, 0.0, -4.05, 13.7);
        power_down("in the MSB trial", CAL_RISE_EDGE + 1, 300.0, 400.0, 0.0, 17.2, -0.3);
        power_down("as a bit is decided", CAL_RISE_EDGE + 12, 10.0, 400.0, 0.0, -13.0, 5.5);
        power_down("just after the LSB decision", CAL_RISE_EDGE + 24, 30.0, 400.0, 0.0, 1.75, -8.1);
        end_group();

        // No search against a dead core while PD holds the sleep flop through a reset
        start_group("RST_N released with PD high");
        reset_asleep("PD high through the release", 30, 400.0, 0.0, 3.1);
        reset_asleep("PD high for a long sleep", 300, 700.0, 0.0, -0.45);
        reset_asleep("PD falling just after the release", 0, 600.0, 0.0, 9.15);
        reset_asleep("PD falling with the clock stopped", 12, 300.0, 8000.0, -7.2);
        reset_with_pulse("PD inside the reset", 200.0, 900.0, 2.8);
        reset_in_sleep("reset while asleep after CAL_DONE", DONE_EDGE + HOLD_EDGES, -3.85, 6.45);
        reset_in_sleep("reset while asleep in the search", CAL_RISE_EDGE + 7, 14.4, -14.4);
        end_group();

        // PD held for several cycles with the clock running
        start_group("PD during the sequence, the wake and after CAL_DONE");
        power_down("in the wait", 20, 300.0, 5000.0, 0.0, 3.0, -3.0);
        power_down("as CAL rises", CAL_RISE_EDGE, 200.0, 3000.0, 0.0, -6.1, 6.1);
        power_down("mid-search", CAL_RISE_EDGE + 13, 500.0, 12000.0, 0.0, 9.7, -2.2);
        power_down("on the LSB decision", CAL_RISE_EDGE + 23, 900.0, 2000.0, 0.0, -11.3, 14.6);
        power_down("while settling", CAL_RISE_EDGE + 28, 500.0, 4000.0, 0.0, 1.2, -1.2);
        power_down("after CAL_DONE", DONE_EDGE + HOLD_EDGES, 300.0, 30000.0, 0.0, -0.4, 16.0);
        power_down("after CAL_DONE, long sleep", DONE_EDGE + HOLD_EDGES + 6, 700.0, 400000.0, 0.0, 7.7, -7.7);
        power_down_twice("in the wake", DONE_EDGE + HOLD_EDGES, 3000.0, 10, 2000.0, 5.5, 0.0, 0.0);
        power_down_twice("on the last edge of the wake", DONE_EDGE + HOLD_EDGES, 3000.0, WAKE_EDGE - 1, 500.0,
                         -9.9, 0.0, 0.0);
        power_down_twice("after CAL_DONE of the wake", DONE_EDGE + HOLD_EDGES, 3000.0, WAKE_EDGE + 3, 1500.0,
                         2.65, 0.0, 0.0);
        power_down_twice("in the dead core after the wake", 30, 2000.0, 5, 800.0, -8.8, 5.3, -0.87);
        power_down_twice("in the search after a wake", CAL_RISE_EDGE + 4, 2000.0, CAL_RISE_EDGE + 9, 2500.0,
                         12.4, -2.9, 13.3);
        power_down_twice("after CAL_DONE of a whole calibration after a wake", CAL_RISE_EDGE + 4, 2000.0,
                         DONE_EDGE + 2, 2500.0, 17.1, -4.4, 8.05);
        plan(DONE_EDGE + 5, 500.0, 6'b110110);
        power_down("in the settle of a new tap", DONE_EDGE + 8, 300.0, 6000.0, 0.0, 4.1, 0.0);
        end_group();

        // VTRIM moves while asleep and in the wake reach the tap, never under CAL_DONE
        start_group("VTRIM moved during power-down and the wake");
        plan(DONE_EDGE + HOLD_EDGES + 4, 500.0, 6'b001101);
        plan(DONE_EDGE + HOLD_EDGES + 9, 250.0, 6'b111010);
        power_down("moved while asleep", DONE_EDGE + HOLD_EDGES, 300.0, 20000.0, 0.0, -5.05, 0.0);
        plan(DONE_EDGE + HOLD_EDGES, 2300.0, 6'b010100);
        power_down("moved with the clock stopped", DONE_EDGE + HOLD_EDGES, 300.0, 1000.0, 6000.0, 9.9, 0.0);
        plan(DONE_EDGE + HOLD_EDGES + 21, 500.0, 6'b000110);
        power_down("moved on the edge that clears the sleep flop", DONE_EDGE + HOLD_EDGES, 300.0, 20000.0, 0.0,
                   -14.2, 0.0);
        plan(DONE_EDGE + HOLD_EDGES + 22 + WAKE_EDGE - 5, 500.0, 6'b101011);
        power_down("moved late in the wake", DONE_EDGE + HOLD_EDGES, 300.0, 20000.0, 0.0, 12.6, 0.0);
        plan(DONE_EDGE + HOLD_EDGES + 22 + WAKE_EDGE - 1, 500.0, 6'b011100);
        power_down("moved on the last edge of the wake", DONE_EDGE + HOLD_EDGES, 300.0, 20000.0, 0.0, 1.45, 0.0);
        plan(CAL_RISE_EDGE + 6, 500.0, 6'b110001);
        plan(CAL_RISE_EDGE + 12, 500.0, 6'b001011);
        power_down("moved while asleep in a search", CAL_RISE_EDGE + 4, 300.0, 10000.0, 0.0, -2.05, 6.3);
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
