// ----------------------------------------------------------------------------
// tb_mvx_seq.sv  self-checking testbench of the wake-up sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ============================================================================
// Checks around one sequencer instance
// ============================================================================

module seq_monitor #(
    parameter int READY_CYCLES = 45,
    parameter bit OVERRIDE     = 1'b1
) (
    input logic clk,
    input logic en,
    input logic analog_ok
);

    localparam int MAX_EDGES = 1024;

    logic    sensor_release, start, ready;
    int      passed, failed, unknown;
    int      edges;
    realtime edge_time [0:MAX_EDGES-1];
    logic    sampled   [0:MAX_EDGES-1];
    bit      dipped    [0:MAX_EDGES-1];
    realtime changed, en_fall, ok_fall;
    bit      en_was_low, low_since_edge;
    logic    [1:0] slow_before;

    // Edges of the last reading, for the stimulus' own checks
    int      start_rise_edge, start_fall_edge, ready_rise_edge, ready_fall_edge;

    // The default instance tests the sequencer's own READY_CYCLES
    if (OVERRIDE) begin : given
        mvx_seq #(.READY_CYCLES(READY_CYCLES)) dut (
            .clk            (clk),
            .en             (en),
            .analog_ok      (analog_ok),
            .sensor_release (sensor_release),
            .start          (start),
            .ready          (ready)
        );
    end else begin : default_count
        mvx_seq dut (
            .clk            (clk),
            .en             (en),
            .analog_ok      (analog_ok),
            .sensor_release (sensor_release),
            .start          (start),
            .ready          (ready)
        );
    end

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %0.3f us  READY_CYCLES=%0d  edge %0d  %s",
                     $realtime / 1000.0, READY_CYCLES, edges, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Prediction from the samples of ANALOG_OK
    // ------------------------------------------------------------------------

    // ANALOG_OK low at any time clears the count and READY at once. The
    // first edge after it is high again loads the synchroniser, which
    // reaches the logic after the next edge, so the count's first edge is
    // two later, and never before edge 4, the first with SENSOR_RELEASE
    // high ahead of it.

    // First edge of the run of ANALOG_OK high without a break that holds
    // edge_number, or 0 when ANALOG_OK was low or unsampled there
    function automatic int run_start(input int edge_number);
        int first;
        if (edge_number < 1 || sampled[edge_number] !== 1'b1)
            return 0;
        first = edge_number;
        while (first > 1 && !dipped[first] && sampled[first - 1] === 1'b1)
            first--;
        return first;
    endfunction

    function automatic int first_counted(input int edge_number);
        int first;
        first = run_start(edge_number);
        if (first == 0)
            return 0;
        return first + 2 > 4 ? first + 2 : 4;
    endfunction

    // Counted edges once edge_number has passed, held at READY_CYCLES - 3
    function automatic int counted(input int edge_number);
        int first, total;
        first = first_counted(edge_number);
        if (first == 0 || edge_number < first)
            return 0;
        total = edge_number - first + 1;
        return total < READY_CYCLES - 3 ? total : READY_CYCLES - 3;
    endfunction

    // Count as edge_number samples it, cleared by a low since the edge before
    function automatic int count_before(input int edge_number);
        return dipped[edge_number] ? 0 : counted(edge_number - 1);
    endfunction

    function automatic logic [2:0] expected();
        int first;
        if (en !== 1'b1)
            return 3'b000;
        first = first_counted(edges);
        return {edges >= 3,
                edges >= 4 && count_before(edges) == 0,
                !low_since_edge && first != 0 && edges >= first + READY_CYCLES - 4};
    endfunction

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    // CLK rises since EN rose, with ANALOG_OK as each one saw it and
    // whether it was low at any time since the edge before
    always @(posedge en) begin
        edges           = 0;
        low_since_edge  = analog_ok !== 1'b1;
        start_rise_edge = 0;
        start_fall_edge = 0;
        ready_rise_edge = 0;
        ready_fall_edge = 0;
    end

    always @(analog_ok)
        if (analog_ok !== 1'b1)
            low_since_edge = 1'b1;

    always @(posedge clk)
        if (en === 1'b1) begin
            edges++;
            if (edges < MAX_EDGES) begin
                edge_time[edges] = $realtime;
                sampled[edges]   = analog_ok;
                dipped[edges]    = low_since_edge || analog_ok !== 1'b1;
            end else begin
                check(1'b0, "reading longer than the testbench records");
            end
            low_since_edge = analog_ok !== 1'b1;
        end

    // Outside a CLK rise and EN's fall, only READY may change, and only
    // to low in the time step in which ANALOG_OK falls
    always @(sensor_release or start or ready) begin
        changed = $realtime;
        if (en_was_low)
            check($realtime == en_fall || (en === 1'b1 && $realtime == edge_time[edges])
                  || ($realtime == ok_fall && ready === 1'b0
                      && {sensor_release, start} === slow_before),
                  "outputs change only on a CLK rise, as EN falls, or READY as ANALOG_OK falls");
        slow_before = {sensor_release, start};
    end

    always @(posedge start)
        if (en === 1'b1) start_rise_edge = edges;
    always @(negedge start)
        if (en === 1'b1) start_fall_edge = edges;
    always @(posedge ready)
        if (en === 1'b1) ready_rise_edge = edges;
    always @(negedge ready)
        if (en === 1'b1) ready_fall_edge = edges;

    // Value in mid-cycle
    always @(negedge clk)
        if (en_was_low)
            check({sensor_release, start, ready} === expected(),
                  $sformatf("outputs %b, expected %b", {sensor_release, start, ready}, expected()));

    // Known value 1 ps after every CLK, EN and ANALOG_OK edge. Icarus 13
    // gives 1 from $isunknown of a concatenation, so the reduction XOR is
    // tested instead.
    always @(clk or en or analog_ok) begin
        #0.001;
        if (en_was_low && ^{sensor_release, start, ready} === 1'bx) begin
            unknown++;
            check(1'b0, $sformatf("unknown output %b", {sensor_release, start, ready}));
        end
    end

    always @(posedge sensor_release)
        if (en_was_low)
            check(en === 1'b1 && edges == 3 && $realtime == edge_time[3],
                  "SENSOR_RELEASE rises on edge 3");

    always @(negedge sensor_release)
        if (en_was_low)
            check(en === 1'b0, "SENSOR_RELEASE falls only with EN");

    // Asynchronous clear, checked 1 ps after EN falls. The outputs must have
    // changed at the very time of the fall, not at a later clock edge.
    always @(negedge en) begin : clear
        logic [2:0] previous;

        en_was_low = 1'b1;
        en_fall    = $realtime;
        previous   = {sensor_release, start, ready};
        #0.001;
        check({sensor_release, start, ready} === 3'b000,
              $sformatf("EN low clears every output, got %b", {sensor_release, start, ready}));
        check(previous === 3'b000 || changed == en_fall, "outputs clear in EN's own time step");
    end

    // READY cleared 1 ps after ANALOG_OK falls, with or without CLK, and
    // changed at the very time of the fall
    always @(negedge analog_ok) begin : ok_clear
        logic previous;

        ok_fall  = $realtime;
        previous = ready;
        #0.001;
        if (en_was_low && en === 1'b1) begin
            check(ready === 1'b0, $sformatf("ANALOG_OK low clears READY, got %b", ready));
            check(previous !== 1'b1 || changed == ok_fall, "READY clears in ANALOG_OK's own time step");
        end
    end

endmodule

// ============================================================================
// Stimulus
// ============================================================================

module tb_mvx_seq;

    localparam realtime PERIOD = 1000.0;
    localparam int      NEVER  = 0;

    logic clk       = 1'b0;
    logic en        = 1'bx;
    logic analog_ok = 1'bx;
    logic clock_on  = 1'b1;
    int   passed, failed, unknown;

    seq_monitor #(.READY_CYCLES(45), .OVERRIDE(1'b0)) nominal   (.clk(clk), .en(en),
                                                                 .analog_ok(analog_ok));
    seq_monitor #(.READY_CYCLES(12), .OVERRIDE(1'b1)) shortened (.clk(clk), .en(en),
                                                                 .analog_ok(analog_ok));

    // 1 MHz clock, parked low while clock_on is low
    always begin
        #(PERIOD / 2);
        clk = clock_on ? ~clk : 1'b0;
    end

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    // EN high for a number of CLK rises, then low for a number of them. The
    // phases are delays after a CLK rise and keep EN's edges off CLK's.
    task automatic enable_for(input int rises, input realtime rise_phase,
                              input realtime fall_phase, input int low_rises,
                              input bit stop_clock = 1'b0);
        @(posedge clk);
        #(rise_phase) en = 1'b1;
        repeat (rises) @(posedge clk);

        if (stop_clock) begin
            clock_on = 1'b0;
            #(fall_phase + 3 * PERIOD) en = 1'b0;
            #(2 * PERIOD) clock_on = 1'b1;
        end else begin
            #(fall_phase) en = 1'b0;
        end

        repeat (low_rises) @(posedge clk);
    endtask

    // EN rises PHASE after a CLK rise, so that the next rise is edge 1
    task automatic enable(input realtime phase);
        @(posedge clk);
        #(phase) en = 1'b1;
    endtask

    task automatic disable_en(input realtime phase, input int low_rises);
        #(phase) en = 1'b0;
        repeat (low_rises) @(posedge clk);
    endtask

    // ANALOG_OK takes VALUE PHASE after the next CLK rise, so that it is
    // first sampled one rise later
    task automatic set_ok(input logic value, input realtime phase);
        @(posedge clk);
        #(phase) analog_ok = value;
    endtask

    // Returns 1 ps after the rise of edge_number, as the nominal instance
    // counts it. The step lets the monitors see the edge first.
    task automatic until_edge(input int edge_number);
        #0.001;
        while (nominal.edges < edge_number) begin
            @(posedge clk);
            #0.001;
        end
    endtask

    // ANALOG_OK low for WIDTH, starting PHASE after the rise of edge_number
    task automatic dip_ok(input int edge_number, input realtime phase, input realtime width);
        until_edge(edge_number);
        #(phase) analog_ok = 1'b0;
        #(width) analog_ok = 1'b1;
    endtask

    task automatic pulse_ok(input int edge_number, input realtime phase, input realtime width);
        until_edge(edge_number);
        #(phase) analog_ok = 1'b1;
        #(width) analog_ok = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Expected edges, from the sequencer's timing rules
    // ------------------------------------------------------------------------

    // ANALOG_OK first sampled high on edge ok_edge
    function automatic int start_fall(input int ok_edge);
        return ok_edge + 3 > 5 ? ok_edge + 3 : 5;
    endfunction

    function automatic int ready_rise(input int ok_edge, input int cycles);
        return ok_edge + cycles - 2 > cycles ? ok_edge + cycles - 2 : cycles;
    endfunction

    task automatic expect_edge(input int got, input int want, input string what);
        nominal.check(got == want, $sformatf("%s on edge %0d, expected %0d", what, got, want));
    endtask

    task automatic expect_short(input int got, input int want, input string what);
        shortened.check(got == want, $sformatf("%s on edge %0d, expected %0d", what, got, want));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        // power-up with EN and ANALOG_OK unknown, then the first clear,
        // which must hold while ANALOG_OK is still unknown
        #(2.3 * PERIOD) en = 1'b0;
        repeat (3) @(posedge clk);
        #(300) analog_ok = 1'b1;
        repeat (2) @(posedge clk);

        // ANALOG_OK high throughout: whole sequence
        enable(300);
        until_edge(50);
        expect_edge(nominal.start_fall_edge, 5, "START falls");
        expect_edge(nominal.ready_rise_edge, 45, "READY rises");
        expect_short(shortened.ready_rise_edge, 12, "READY rises");
        disable_en(250, 4);

        // EN falls before release
        enable_for(1, 100, 700, 3);
        enable_for(2, 900, 250, 3);

        // EN falls during start
        enable_for(4, 300, 250, 3);

        // EN falls during the count
        enable_for(20, 700, 600, 3);
        enable_for(44, 300, 900, 3);

        // EN falls after READY, with the clock stopped
        enable_for(50, 100, 350, 3, 1'b1);

        // EN low for less than one cycle, then a whole sequence again
        enable_for(60, 300, 800, 0);
        enable_for(50, 100, 250, 4);

        // ANALOG_OK first seen on edge 2, then on edge 3
        for (int ok_edge = 2; ok_edge <= 3; ok_edge++) begin
            analog_ok = 1'b0;
            enable(400);
            until_edge(ok_edge - 1);
            #(600) analog_ok = 1'b1;
            until_edge(50);
            expect_edge(nominal.start_fall_edge, start_fall(ok_edge), "START falls");
            expect_edge(nominal.ready_rise_edge, ready_rise(ok_edge, 45), "READY rises");
            expect_short(shortened.ready_rise_edge, ready_rise(ok_edge, 12), "READY rises");
            disable_en(250, 3);
        end

        // ANALOG_OK late: START held, READY counted from the first sample
        analog_ok = 1'b0;
        enable(200);
        until_edge(20);
        #(650) analog_ok = 1'b1;
        until_edge(70);
        expect_edge(nominal.start_fall_edge, start_fall(21), "START falls");
        expect_edge(nominal.ready_rise_edge, ready_rise(21, 45), "READY rises");
        expect_short(shortened.ready_rise_edge, ready_rise(21, 12), "READY rises");
        disable_en(350, 3);

        // ANALOG_OK never comes
        analog_ok = 1'b0;
        enable(600);
        until_edge(80);
        expect_edge(nominal.start_fall_edge, NEVER, "START falls");
        expect_edge(nominal.ready_rise_edge, NEVER, "READY rises");
        disable_en(450, 3);

        // ANALOG_OK drops before READY, between edges 29 and 30, and is
        // high again from edge 40
        analog_ok = 1'b1;
        enable(300);
        until_edge(29);
        #(400) analog_ok = 1'b0;
        until_edge(39);
        #(400) analog_ok = 1'b1;
        until_edge(90);
        expect_edge(nominal.start_rise_edge, 30, "START rises again");
        expect_edge(nominal.start_fall_edge, start_fall(40), "START falls again");
        expect_edge(nominal.ready_rise_edge, ready_rise(40, 45), "READY rises");
        expect_short(shortened.ready_fall_edge, 29, "READY falls");
        expect_short(shortened.ready_rise_edge, ready_rise(40, 12), "READY rises again");
        disable_en(250, 3);

        // ANALOG_OK drops after READY, between edges 59 and 60, and is high
        // again from edge 70
        analog_ok = 1'b1;
        enable(700);
        until_edge(59);
        #(150) analog_ok = 1'b0;
        until_edge(69);
        #(150) analog_ok = 1'b1;
        until_edge(120);
        expect_edge(nominal.ready_fall_edge, 59, "READY falls");
        expect_edge(nominal.start_rise_edge, 60, "START rises again");
        expect_edge(nominal.start_fall_edge, start_fall(70), "START falls again");
        expect_edge(nominal.ready_rise_edge, ready_rise(70, 45), "READY rises again");
        disable_en(250, 3);

        // A 300 ns low glitch between the rises of edges 50 and 51 clears
        // READY at once, and READY returns only after the synchroniser and
        // the whole count from edge 51
        analog_ok = 1'b1;
        enable(100);
        dip_ok(50, 200, 300);
        until_edge(100);
        expect_edge(nominal.ready_fall_edge, 50, "READY falls");
        expect_edge(nominal.start_rise_edge, 51, "START rises again");
        expect_edge(nominal.start_fall_edge, start_fall(51), "START falls again");
        expect_edge(nominal.ready_rise_edge, ready_rise(51, 45), "READY rises again");
        expect_short(shortened.ready_rise_edge, ready_rise(51, 12), "READY rises again");

        // The same across the rise of edge 101, which samples it low
        dip_ok(100, 850, 300);
        until_edge(160);
        expect_edge(nominal.ready_fall_edge, 100, "READY falls");
        expect_edge(nominal.start_rise_edge, 101, "START rises again");
        expect_edge(nominal.start_fall_edge, start_fall(102), "START falls again");
        expect_edge(nominal.ready_rise_edge, ready_rise(102, 45), "READY rises again");
        disable_en(650, 3);

        // ANALOG_OK low for 1 us while CLK is stopped after READY: READY
        // clears with no CLK edge, and the reading starts again from the
        // first rise after CLK returns
        analog_ok = 1'b1;
        enable(300);
        until_edge(50);
        clock_on = 1'b0;
        #(2 * PERIOD) analog_ok = 1'b0;
        #(PERIOD) analog_ok = 1'b1;
        #(PERIOD) clock_on = 1'b1;
        until_edge(110);
        expect_edge(nominal.ready_fall_edge, 50, "READY falls with CLK stopped");
        expect_edge(nominal.start_rise_edge, 51, "START rises again");
        expect_edge(nominal.start_fall_edge, start_fall(51), "START falls again");
        expect_edge(nominal.ready_rise_edge, ready_rise(51, 45), "READY rises again");
        expect_short(shortened.ready_rise_edge, ready_rise(51, 12), "READY rises again");
        disable_en(250, 3);

        // Short high glitch across the rise of edge 20 while START holds,
        // then ANALOG_OK for good from edge 40
        analog_ok = 1'b0;
        enable(450);
        pulse_ok(19, 800, 300);
        until_edge(39);
        #(300) analog_ok = 1'b1;
        until_edge(90);
        expect_edge(nominal.start_fall_edge, start_fall(40), "START falls");
        expect_edge(nominal.ready_rise_edge, ready_rise(40, 45), "READY rises");
        disable_en(250, 3);

        // ANALOG_OK falls as EN falls, and the clear still holds
        analog_ok = 1'b1;
        enable(300);
        until_edge(47);
        #(400) begin
            en        = 1'b0;
            analog_ok = 1'b0;
        end
        repeat (4) @(posedge clk);
        analog_ok = 1'b1;
        enable_for(50, 100, 250, 4);

        passed  = nominal.passed + shortened.passed;
        failed  = nominal.failed + shortened.failed;
        unknown = nominal.unknown + shortened.unknown;
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(0, "sequencer testbench failed");
        $finish(0);
    end

    // Watchdog
    initial begin
        #(4000 * PERIOD);
        $display("%0d passed, %0d failed", nominal.passed + shortened.passed,
                 nominal.failed + shortened.failed + 1);
        $fatal(0, "testbench timed out");
    end

endmodule
