// ----------------------------------------------------------------------------
// seq_reset_tb.sv  reset of the sequencer and model from unknown
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset_tb;

    localparam realtime PERIOD  = 1000.0;
    localparam int      OUTPUTS = 6;
    localparam int      SAMPLES = 6;

    // Inputs start unknown, the real ones as NaN
    real        vdda, vdd, vt_sensor, vout, idda;
    logic       en, clk, analog_ok, ready;
    logic [5:0] trim;
    logic       sensor_release, start, seq_ready;

    mvx_seq seq (
        .clk            (clk),
        .en             (en),
        .analog_ok      (analog_ok),
        .sensor_release (sensor_release),
        .start          (start),
        .ready          (seq_ready)
    );

    mvx_model model (
        .vdda      (vdda),
        .vdd       (vdd),
        .vt_sensor (vt_sensor),
        .en        (en),
        .clk       (clk),
        .trim      (trim),
        .ready     (ready),
        .vout      (vout),
        .idda      (idda)
    );

    // ========================================================================
    // Unknown outputs
    // ========================================================================

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    function automatic bit bit_unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    function automatic bit [OUTPUTS-1:0] unknown_now();
        return {bit_unknown(sensor_release), bit_unknown(start), bit_unknown(seq_ready),
                bit_unknown(ready), is_nan(vout), is_nan(idda)};
    endfunction

    function automatic string output_name(input int index);
        case (index)
            5: return "mvx_seq.sensor_release";
            4: return "mvx_seq.start";
            3: return "mvx_seq.ready";
            2: return "mvx_model.ready";
            1: return "mvx_model.vout";
            default: return "mvx_model.idda";
        endcase
    endfunction

    // ========================================================================
    // Stimulus
    // ========================================================================

    bit [OUTPUTS-1:0] still_unknown;
    bit               ready_unknown;
    int               unknown_outputs;

    initial begin
        vdda      = $sqrt(-1.0);
        vdd       = $sqrt(-1.0);
        vt_sensor = $sqrt(-1.0);

        // The model defines no state without both supplies, so they come
        // into range while EN, CLK and TRIM are still unknown.
        #2_000;
        vdda = 3.3;
        #1_000;
        $display("expect error: EN unknown with VDD in range");
        vdd = 1.2;

        // Uninitialised flops show as unknown sequencer outputs
        #2_000;
        still_unknown = unknown_now();
        if (still_unknown[5:3] != 3'b111)
            $fatal(1, "sequencer outputs %b known before reset, so the test would prove nothing",
                   still_unknown[5:3]);

        // CLK runs from 5 us with EN still unknown
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        repeat (4) @(posedge clk);

        // ANALOG_OK low alone clears the sequencer's READY with EN still
        // unknown, sampled 1 ps after it falls and after each later CLK
        // rise, and then goes unknown again
        ready_unknown = 1'b0;
        #(PERIOD / 3) analog_ok = 1'b0;
        #0.001;
        ready_unknown |= bit_unknown(seq_ready);
        repeat (SAMPLES - 1) begin
            @(posedge clk);
            #0.001;
            ready_unknown |= bit_unknown(seq_ready);
        end
        analog_ok = 1'bx;
        repeat (2) @(posedge clk);

        // Reset, sampled 1 ps after EN falls and after each later CLK rise.
        // ANALOG_OK stays unknown, since EN low alone must clear.
        #(PERIOD / 3) en = 1'b0;
        still_unknown = '0;
        #0.001;
        still_unknown |= unknown_now();
        repeat (SAMPLES - 1) begin
            @(posedge clk);
            #0.001;
            still_unknown |= unknown_now();
        end

        unknown_outputs = 0;
        if (ready_unknown) begin
            unknown_outputs++;
            $display("FAIL %0.3fus reset mvx_seq.ready unknown after ANALOG_OK low",
                     $realtime / 1000.0);
        end
        for (int index = OUTPUTS - 1; index >= 0; index--)
            if (still_unknown[index]) begin
                unknown_outputs++;
                $display("FAIL %0.3fus reset %s unknown after EN low",
                         $realtime / 1000.0, output_name(index));
            end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
