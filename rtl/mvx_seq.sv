// ----------------------------------------------------------------------------
// mvx_seq.sv  wake-up sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Edge 1 is the first CLK rising edge after EN rises. SENSOR_RELEASE rises on
// edge 3 and START on edge 4. START stays high until ANALOG_OK has passed its
// own two-flop synchroniser, so with the analog already running it falls on
// edge 5 and READY rises on edge READY_CYCLES.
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

    assign running = ok_sync[1];

    // EN low clears every flop without a clock. On EN's rise every flop but
    // sync[0] has D equal to its reset value, so only sync[0] can go
    // metastable, and the second stage resolves it. ANALOG_OK comes from the
    // VDDA domain at any time, so ok_sync[0] may go metastable on any edge.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync           <= '0;
            ok_sync        <= '0;
            sensor_release <= 1'b0;
            start          <= 1'b0;
            ready          <= 1'b0;
            count          <= '0;
        end else begin
            sync           <= {sync[0], 1'b1};
            ok_sync        <= {ok_sync[0], analog_ok};
            sensor_release <= sync[1];
            start          <= sensor_release && count == '0;
            ready          <= running && (ready || count == COUNT_WIDTH'(COUNT_LAST));

            // Settling count, held once READY is up. The analog dropping out
            // clears it, so READY falls and the reading starts again at START.
            if (!running)
                count <= '0;
            else if (sensor_release && !ready)
                count <= count + 1'b1;
        end
    end

endmodule
