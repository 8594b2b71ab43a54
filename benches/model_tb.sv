// ----------------------------------------------------------------------------
// model_tb.sv  readings of the model over a list of thresholds and VDDA
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Runs the model on +mvx_params=FILE. Reads "<|VT|> <VDDA>" a line from
// +thresholds=FILE and prints, for each, the reading at READY and 30 us
// later as "reading <vt> <vdda> <at ready> <settled>".
module model_tb #(
    parameter real VDD_V     = 1.2,
    parameter int  TRIM_CODE = 32
);

    real        vdda, vdd, vt_sensor, vout, idda;
    logic       en, clk, ready;
    logic [5:0] trim;

    mvx_model dut (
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
    string path, params;
    real   at_ready, supply;

    initial begin
        vdda      = 0.0;
        vdd       = 0.0;
        vt_sensor = 0.0;
        en        = 1'b0;
        trim      = 6'(TRIM_CODE);
        readings  = 0;

        if (!$value$plusargs("mvx_params=%s", params)) begin
            $display("ERROR: no +mvx_params=FILE");
            $finish(1);
        end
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
        #10_000;

        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f\n", vt_sensor, supply);
            if (count != 2) begin
                $display("ERROR: unreadable line in %s", path);
                $finish(1);
            end

            // VDDA moves only with EN low
            vdda = supply;
            #10_000;

            #300 en = 1'b1;
            fork : reading
                wait (ready === 1'b1);
                #300_000 begin
                    $display("ERROR: no READY within 300 us");
                    $finish(1);
                end
            join_any
            disable reading;
            at_ready = vout;
            #30_000;
            $display("reading %.9f %.9f %.9f %.9f", vt_sensor, vdda, at_ready, vout);
            readings++;
            en = 1'b0;
            #10_000;
        end
        $fclose(file);
        $display("readings %0d", readings);
        $finish;
    end

endmodule
