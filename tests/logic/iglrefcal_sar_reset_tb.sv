// iglrefcal SAR reset test

`timescale 1ns / 1ps

module iglrefcal_sar_reset_tb;

    // DAC step at tt from the dac bench, in mV
    localparam real STEP_MV = 0.58;
    localparam real PERIOD_NS = 1000.0;
    localparam real SAMPLE_NS = 250.0;
    localparam real SETTLE_NS = 2750.0;
    localparam real DEAD_NS = 12000.0;
    localparam int CALIBRATION_EDGES = 80;
    localparam int WAKE_EDGES = 32;
    localparam int MAX_PRINTED = 20;

    // Every register and input starts unknown, as at power-up
    logic       clk;
    logic       rst_n;
    logic       pd;
    logic       cmp;
    logic       cal;
    logic [5:0] trim;
    logic       done;
    logic [5:0] vtrim;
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

    bit clock_running = 1'b0;

    always begin
        #(PERIOD_NS / 2.0);
        if (clock_running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // Comparator unknown outside calibration, until it settles after each change,
    // and while the analog side sleeps and restarts
    real  offset_mv = 0.0;
    logic comparator_out;
    real  changed_ns = 0.0;
    real  woke_ns = -DEAD_NS;

    always @(trim or cal or offset_mv) begin
        changed_ns = $realtime;
        comparator_out = (offset_mv + (int'(trim) - 32) * STEP_MV - STEP_MV / 2.0) < 0.0;
    end

    always @(negedge sleep) woke_ns = $realtime;

    always begin
        #1;
        if (cal !== 1'b1 || sleep !== 1'b0 || $realtime < changed_ns + SETTLE_NS || $realtime < woke_ns + DEAD_NS)
            cmp = 1'bx;
        else
            cmp = comparator_out;
    end

    // Count unknown output bits from the first assertion of reset on
    bit sampling = 1'b0;
    int samples = 0;
    int unknown_outputs = 0;

    // Sample between clock edges
    initial begin
        #(SAMPLE_NS / 2.0);
        forever begin
            #(SAMPLE_NS);
            if (sampling) begin
                samples++;
                foreach (trim[index])
                    if (trim[index] !== 1'b0 && trim[index] !== 1'b1) unknown_outputs++;
                if (cal !== 1'b0 && cal !== 1'b1) unknown_outputs++;
                if (done !== 1'b0 && done !== 1'b1) unknown_outputs++;
                foreach (vsel[index])
                    if (vsel[index] !== 1'b0 && vsel[index] !== 1'b1) unknown_outputs++;
                if (sleep !== 1'b0 && sleep !== 1'b1) unknown_outputs++;
                if (^{sleep, vsel, done, cal, trim} === 1'bx && unknown_outputs <= MAX_PRINTED)
                    $display("unknown output at %0.3f us: cal %b trim %b done %b vsel %b sleep %b",
                             $realtime / 1000.0, cal, trim, done, vsel, sleep);
            end
        end
    end

    task automatic release_reset();
        @(negedge clk);
        #(PERIOD_NS / 4.0);
        rst_n = 1'b1;
    endtask

    initial begin
        $display("iglrefcal_sar reset test");

        // Power-on reset with the clock not yet running, and a PD pulse inside it
        $display("power-up with every register unknown");
        #(200.0);
        rst_n = 1'b0;
        pd = 1'b0;
        sampling = 1'b1;
        #(600.0);
        pd = 1'b1;
        #(700.0);
        pd = 1'b0;
        #(400.0);

        // Drive VTRIM once the microcontroller is out of its own reset
        vtrim = 6'b011010;
        #(3300.0);
        clk = 1'b0;
        clock_running = 1'b1;
        repeat (3) @(posedge clk);
        offset_mv = 3.1;
        release_reset();
        repeat (CALIBRATION_EDGES + 2) @(posedge clk);

        // VTRIM moved after CAL_DONE and again before CAL_DONE rises
        $display("VTRIM moved after CAL_DONE");
        #(PERIOD_NS / 3.0);
        vtrim = 6'b100111;
        repeat (4) @(posedge clk);
        #(PERIOD_NS / 3.0);
        vtrim = 6'b000101;
        repeat (12) @(posedge clk);

        // Reset in the middle of the third bit
        $display("reset asserted during a search");
        offset_mv = -7.4;
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        release_reset();
        repeat (58) @(posedge clk);
        #(PERIOD_NS / 4.0);
        vtrim = 6'b111001;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        offset_mv = 12.2;
        release_reset();
        repeat (CALIBRATION_EDGES + 10) @(posedge clk);

        // Reset while the clock is stopped in the middle of a search
        $display("reset asserted during a search with the clock stopped");
        @(negedge clk);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        offset_mv = -15.0;
        release_reset();
        repeat (63) @(posedge clk);
        #1;
        clock_running = 1'b0;
        #(3000.0);
        rst_n = 1'b0;
        #(7000.0);
        clock_running = 1'b1;
        repeat (3) @(posedge clk);
        offset_mv = 0.4;
        release_reset();
        repeat (CALIBRATION_EDGES + 10) @(posedge clk);

        // PD pulse after CAL_DONE with the clock stopped, then the wake
        $display("PD pulse with the clock stopped");
        #(PERIOD_NS / 3.0);
        clock_running = 1'b0;
        #(500.0);
        pd = 1'b1;
        #(1500.0);
        pd = 1'b0;
        #(4000.0);
        clock_running = 1'b1;
        repeat (WAKE_EDGES + 10) @(posedge clk);

        // PD during a search, then a whole calibration
        $display("PD asserted during a search");
        offset_mv = -5.2;
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        release_reset();
        repeat (60) @(posedge clk);
        #(PERIOD_NS / 3.0);
        pd = 1'b1;
        repeat (5) @(posedge clk);
        #(PERIOD_NS / 3.0);
        pd = 1'b0;
        repeat (CALIBRATION_EDGES + 10) @(posedge clk);

        // Reset released with PD high, PD falling later with VTRIM moved while asleep
        $display("reset released with PD high");
        #(PERIOD_NS / 3.0);
        pd = 1'b1;
        rst_n = 1'b0;
        offset_mv = 8.3;
        repeat (2) @(posedge clk);
        release_reset();
        repeat (20) @(posedge clk);
        #(PERIOD_NS / 3.0);
        vtrim = 6'b101101;
        repeat (10) @(posedge clk);
        #(PERIOD_NS / 3.0);
        pd = 1'b0;
        repeat (CALIBRATION_EDGES + 10) @(posedge clk);

        $display("summary: samples %0d unknown_outputs %0d", samples, unknown_outputs);
        $finish;
    end

endmodule
