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
    input logic en
);

    logic    sensor_release, start, ready;
    int      passed, failed, unknown;
    int      edges;
    realtime edge_time [0:127];
    realtime changed;
    bit      en_was_low;

    // The default instance tests the sequencer's own READY_CYCLES
    if (OVERRIDE) begin : given
        mvx_seq #(.READY_CYCLES(READY_CYCLES)) dut (
            .clk            (clk),
            .en             (en),
            .sensor_release (sensor_release),
            .start          (start),
            .ready          (ready)
        );
    end else begin : default_count
        mvx_seq dut (
            .clk            (clk),
            .en             (en),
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

    function automatic logic [2:0] expected();
        if (en !== 1'b1)
            return 3'b000;
        return {edges >= 3, edges == 4, edges >= READY_CYCLES};
    endfunction

    // CLK rises since EN rose
    always @(posedge en)
        edges = 0;

    always @(posedge clk)
        if (en === 1'b1) begin
            edges++;
            if (edges < $size(edge_time))
                edge_time[edges] = $realtime;
        end

    always @(sensor_release or start or ready)
        changed = $realtime;

    // Value in mid-cycle
    always @(negedge clk)
        if (en_was_low)
            check({sensor_release, start, ready} === expected(),
                  $sformatf("outputs %b, expected %b", {sensor_release, start, ready}, expected()));

    // Known value 1 ps after every CLK and EN edge. Icarus 13 gives 1 from
    // $isunknown of a concatenation, so the reduction XOR is tested instead.
    always @(clk or en) begin
        #0.001;
        if (en_was_low && ^{sensor_release, start, ready} === 1'bx) begin
            unknown++;
            check(1'b0, $sformatf("unknown output %b", {sensor_release, start, ready}));
        end
    end

    // Exact edges of the sequence
    always @(posedge sensor_release)
        if (en_was_low)
            check(en === 1'b1 && edges == 3 && $realtime == edge_time[3],
                  "SENSOR_RELEASE rises on edge 3");

    always @(posedge start)
        if (en_was_low)
            check(en === 1'b1 && edges == 4 && $realtime == edge_time[4],
                  "START rises on edge 4");

    always @(negedge start)
        if (en_was_low && en !== 1'b0)
            check(edges == 5 && $realtime == edge_time[5], "START falls on edge 5");

    always @(posedge ready)
        if (en_was_low)
            check(en === 1'b1 && edges == READY_CYCLES && $realtime == edge_time[READY_CYCLES],
                  $sformatf("READY rises on edge %0d", READY_CYCLES));

    always @(negedge sensor_release or negedge ready)
        if (en_was_low)
            check(en === 1'b0, "SENSOR_RELEASE and READY fall only with EN");

    // Asynchronous clear, checked 1 ps after EN falls. The outputs must have
    // changed at the very time of the fall, not at a later clock edge.
    always @(negedge en) begin : clear
        realtime    fall;
        logic [2:0] previous;

        en_was_low = 1'b1;
        fall       = $realtime;
        previous   = {sensor_release, start, ready};
        #0.001;
        check({sensor_release, start, ready} === 3'b000,
              $sformatf("EN low clears every output, got %b", {sensor_release, start, ready}));
        check(previous === 3'b000 || changed == fall, "outputs clear in EN's own time step");
    end

endmodule

// ============================================================================
// Stimulus
// ============================================================================

module tb_mvx_seq;

    localparam realtime PERIOD = 1000.0;

    logic clk      = 1'b0;
    logic en       = 1'bx;
    logic clock_on = 1'b1;
    int   passed, failed, unknown;

    seq_monitor #(.READY_CYCLES(45), .OVERRIDE(1'b0)) nominal   (.clk(clk), .en(en));
    seq_monitor #(.READY_CYCLES(12), .OVERRIDE(1'b1)) shortened (.clk(clk), .en(en));

    // 1 MHz clock, parked low while clock_on is low
    always begin
        #(PERIOD / 2);
        clk = clock_on ? ~clk : 1'b0;
    end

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

    initial begin
        // power-up with EN unknown, then the first clear
        #(2.3 * PERIOD) en = 1'b0;
        repeat (3) @(posedge clk);

        // whole sequence
        enable_for(50, 300, 250, 4);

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
        #(2000 * PERIOD);
        $display("%0d passed, %0d failed", nominal.passed + shortened.passed,
                 nominal.failed + shortened.failed + 1);
        $fatal(0, "testbench timed out");
    end

endmodule
