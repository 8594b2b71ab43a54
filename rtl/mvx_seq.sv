// ----------------------------------------------------------------------------
// mvx_seq.sv  wake-up sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Edge 1 is the first CLK rising edge after EN rises. READY rises on edge
// READY_CYCLES, SENSOR_RELEASE on edge 3 and START is high from edge 4 to 5.
module mvx_seq #(
    parameter int READY_CYCLES = 45
) (
    input  logic clk,
    input  logic en,
    output logic sensor_release,
    output logic start,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(READY_CYCLES);
    localparam int COUNT_LAST  = READY_CYCLES - 4;

    if (READY_CYCLES < 5)
        $error("READY_CYCLES must be 5 or more, so that READY follows START");

    logic [1:0]             sync;
    logic [COUNT_WIDTH-1:0] count;

    // EN low clears every flop without a clock. On EN's rise every flop but
    // sync[0] has D equal to its reset value, so only sync[0] can go
    // metastable, and the second stage resolves it.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync           <= '0;
            sensor_release <= 1'b0;
            start          <= 1'b0;
            ready          <= 1'b0;
            count          <= '0;
        end else begin
            sync           <= {sync[0], 1'b1};
            sensor_release <= sync[1];
            start          <= sensor_release && count == '0;
            ready          <= ready || count == COUNT_WIDTH'(COUNT_LAST);

            // settling count, held once READY is up
            if (sensor_release && !ready)
                count <= count + 1'b1;
        end
    end

endmodule
