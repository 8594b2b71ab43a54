// ----------------------------------------------------------------------------
// model_tb.sv  readings of the model over a list of thresholds
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Reads one |VT| a line from +thresholds=FILE and prints, for each, the
// reading at READY and 30 us later as "reading <vt> <at ready> <settled>".
module model_tb #(
    parameter real VOS_V         = 0.0,
    parameter real GAIN          = 1.0,
    parameter real SLOPE_N       = 1.5,
    parameter real TEMP_C        = 27.0,
    parameter real T_WAKE_US     = 25.0,
    parameter real IDDA_ACTIVE_A = 10.0e-6,
    parameter real IDDA_PD_A     = 5.0e-9,
    parameter real VDDA_V        = 3.3,
    parameter real VDD_V         = 1.2,
    parameter int  TRIM_CODE     = 32
);

    real        vdda, vdd, vt_sensor, vout, idda;
    logic       en, clk, ready;
    logic [5:0] trim;

    mvx_model #(
        .VOS_V         (VOS_V),
        .GAIN          (GAIN),
        .SLOPE_N       (SLOPE_N),
        .TEMP_C        (TEMP_C),
        .T_WAKE_US     (T_WAKE_US),
        .IDDA_ACTIVE_A (IDDA_ACTIVE_A),
        .IDDA_PD_A     (IDDA_PD_A)
    ) dut (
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

    // 1 MHz clock
    initial clk = 1'b0;
    always #500 clk = ~clk;

    int    file, count, readings;
    string path;
    real   at_ready;

    initial begin
        vdda      = VDDA_V;
        vdd       = 0.0;
        vt_sensor = 0.0;
        en        = 1'b0;
        trim      = 6'(TRIM_CODE);
        readings  = 0;

        if (!$value$plusargs("thresholds=%s", path)) begin
            $display("ERROR: no +thresholds=FILE");
            $finish(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR: cannot open %s", path);
            $finish(1);
        end

        // VDD up, then EN 20 us later
        #10_000 vdd = VDD_V;
        #20_000;

        while (!$feof(file)) begin
            count = $fscanf(file, "%f\n", vt_sensor);
            if (count != 1) begin
                $display("ERROR: unreadable line in %s", path);
                $finish(1);
            end

            #300 en = 1'b1;
            fork : reading
                wait (ready === 1'b1);
                #200_000 begin
                    $display("ERROR: no READY within 200 us");
                    $finish(1);
                end
            join_any
            disable reading;
            at_ready = vout;
            #30_000;
            $display("reading %.9f %.9f %.9f", vt_sensor, at_ready, vout);
            readings++;
            en = 1'b0;
            #20_000;
        end
        $fclose(file);
        $display("readings %0d", readings);
        $finish;
    end

endmodule
