// ----------------------------------------------------------------------------
// mvx_seq.sv  wake-up sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Edge 1 is the first CLK rising edge after EN rises. SENSOR_RELEASE rises on
// edge 3 and START on edge 4. START stays high until ANALOG_OK has passed its
// own two-flop synchroniser, so with the analog already running it falls on
// edge 5 and READY rises on edge READY_CYCLES. READY falls without a clock
// as soon as ANALOG_OK falls.
module mvx_seq #(
    parameter int READY_CYCLES = 45
) (
    input  logic clk,
    input  logic en,
    input  logic analog_ok,
    output logic sensor_release,
    output logic start,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(READY_CYCLES);
    localparam int COUNT_LAST  = READY_CYCLES - 4;

    if (READY_CYCLES < 5) begin : too_few_cycles
        $error("READY_CYCLES must be 5 or more, so that READY follows START");
    end

    logic [1:0]             sync;
    logic [1:0]             ok_sync;
    logic [COUNT_WIDTH-1:0] count;
    logic                   running;
    logic                   reading_on;

    assign running    = ok_sync[1];
    assign reading_on = en && analog_ok;

    // ------------------------------------------------------------------------
    // Wake-up, cleared by EN alone
    // ------------------------------------------------------------------------

    // On EN's rise every flop but sync[0] has D equal to its reset value, so
    // only sync[0] can go metastable, and the second stage resolves it.
    // START samples count, which clears without a clock when ANALOG_OK falls,
    // so START can go metastable on that edge. It settles well within the
    // 1 us cycle and then rises on that edge or the next.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync           <= '0;
            sensor_release <= 1'b0;
            start          <= 1'b0;
        end else begin
            sync           <= {sync[0], 1'b1};
            sensor_release <= sync[1];
            start          <= sensor_release && count == '0;
        end
    end

    // ------------------------------------------------------------------------
    // Reading, cleared by EN or ANALOG_OK low
    // ------------------------------------------------------------------------

    // ANALOG_OK low clears READY at once, and the count with it, so the
    // reading starts again at START. The clear is released only with
    // ANALOG_OK high, which ok_sync takes as its constant D. Every flop but
    // ok_sync[0] then has D equal to its reset value, so only ok_sync[0] can
    // go metastable on the release, and ok_sync[1] resolves it.
    always_ff @(posedge clk or negedge reading_on) begin
        if (!reading_on) begin
            ok_sync <= '0;
            count   <= '0;
            ready   <= 1'b0;
        end else begin
            ok_sync <= {ok_sync[0], 1'b1};
            ready   <= running && (ready || count == COUNT_WIDTH'(COUNT_LAST));

            // Settling count, held once READY is up
            if (running && sensor_release && !ready)
                count <= count + 1'b1;
        end
    end

endmodule
