// ----------------------------------------------------------------------------
// mvx_model.sv  real-number timed model of the majvtx macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module mvx_model #(
    // Defaults are the tt parameters that bench model took in the sign-off
    // run of CI on commit 50cacb9

    // Transfer, VDDA - VOUT = VOS_V + GAIN * |VT|, at trim code 32
    parameter real VOS_V         = 1.58413e-3,
    parameter real GAIN          = 0.997735,

    // Trim, through the sensor's UICM operating point
    parameter real SLOPE_N       = 1.50211,
    parameter real TEMP_C        = 27.0,

    // RELEASE to VOUT within 1 mV of its final value
    parameter real T_WAKE_US     = 22.64,

    // VDDA current
    parameter real IDDA_ACTIVE_A = 10.28e-6,
    parameter real IDDA_PD_A     = 5.10e-9,

    // Output update step while released
    parameter real STEP_NS       = 50.0,

    parameter int  READY_CYCLES  = 45
) (
    input  real        vdda,
    input  real        vdd,
    input  real        vt_sensor,
    input  logic       en,
    input  logic       clk,
    input  logic [5:0] trim,
    output logic       ready,
    output real        vout,
    output real        idda
);

    // ========================================================================
    // Constants
    // ========================================================================

    localparam real VDDA_MIN     = 3.0;
    localparam real VDDA_MAX     = 3.6;
    localparam real VDD_MIN      = 1.08;
    localparam real VDD_MAX      = 1.32;
    localparam real VDD_QUIET_NS = 10_000.0;
    localparam real SETTLE_BAND  = 1.0e-3;

    localparam real BOLTZMANN    = 1.380649e-23;
    localparam real CHARGE       = 1.602176634e-19;
    localparam real PHIT         = BOLTZMANN * (TEMP_C + 273.15) / CHARGE;

    // Sink of 50 fixed fingers and the code's, 82 at code 32
    localparam real SINK_FIXED   = 50.0;
    localparam real SINK_NOMINAL = 82.0;
    localparam real ID_OVER_IS   = 1.54;

    real unknown;
    initial unknown = $sqrt(-1.0);

    // ========================================================================
    // UICM, sensor at VDS = phit
    // ========================================================================

    // (VP - VS) / phit for a normalised current i
    function automatic real uicm_f(input real i);
        real root;
        root = $sqrt(1.0 + i);
        return root - 2.0 + $ln(root - 1.0);
    endfunction

    // Forward level whose reverse level lies one phit further, for a
    // normalised drain current if - ir. Bisection, 80 halvings.
    function automatic real forward_level(input real id_over_is);
        real low, high, middle, reverse_f, reverse;
        low  = id_over_is + 1.0e-9;
        high = id_over_is * 100.0 + 100.0;
        for (int step = 0; step < 80; step++) begin
            middle    = 0.5 * (low + high);
            reverse_f = uicm_f(middle) - 1.0;
            reverse   = uicm_reverse(reverse_f);
            if (middle - reverse > id_over_is)
                high = middle;
            else
                low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Inverse of uicm_f, by bisection on the monotonic function
    function automatic real uicm_reverse(input real target);
        real low, high, middle;
        low  = 1.0e-12;
        high = 1.0e6;
        for (int step = 0; step < 120; step++) begin
            middle = $sqrt(low * high);
            if (uicm_f(middle) > target)
                high = middle;
            else
                low = middle;
        end
        return $sqrt(low * high);
    endfunction

    // Added VSG for a trim code, zero at code 32 where if = 3
    function automatic real trim_shift(input logic [5:0] code);
        real ratio;
        ratio = (SINK_FIXED + real'(code)) / SINK_NOMINAL;
        return SLOPE_N * PHIT * (uicm_f(forward_level(ID_OVER_IS * ratio))
                                 - uicm_f(forward_level(ID_OVER_IS)));
    endfunction

    // ========================================================================
    // Sequencer
    // ========================================================================

    logic seq_en;
    logic sensor_release, start, seq_ready;

    mvx_seq #(.READY_CYCLES(READY_CYCLES)) seq (
        .clk            (clk),
        .en             (seq_en),
        .sensor_release (sensor_release),
        .start          (start),
        .ready          (seq_ready)
    );

    // ========================================================================
    // Supply rules
    // ========================================================================

    logic    vdda_ok, vdd_ok, violated;
    realtime vdd_in_range_at;

    always_comb begin
        vdda_ok = vdda >= VDDA_MIN && vdda <= VDDA_MAX;
        vdd_ok  = vdd >= VDD_MIN && vdd <= VDD_MAX;
    end

    initial begin
        violated        = 1'b0;
        vdd_in_range_at = 0;
    end

    always @(posedge vdd_ok)
        vdd_in_range_at = $realtime;

    task automatic flag(input string what);
        if (!violated)
            $display("%m: %0.3f us: %s, VOUT unknown until EN falls with both supplies in range",
                     $realtime / 1000.0, what);
        violated = 1'b1;
    endtask

    always @(en or vdd_ok or vdda_ok) begin
        if (vdd > VDD_MAX)
            flag($sformatf("VDD = %0.3f V", vdd));
        else if (vdda > VDDA_MAX)
            flag($sformatf("VDDA = %0.3f V", vdda));
        else if (en === 1'b1 && !vdd_ok)
            flag($sformatf("VDD = %0.3f V with EN high", vdd));
        else if (en === 1'b1 && !vdda_ok)
            flag($sformatf("VDDA = %0.3f V with EN high", vdda));
        else if (en !== 1'b0 && en !== 1'b1 && vdd_ok)
            flag("EN unknown");
        else if (en === 1'b0 && vdd_ok && vdda_ok)
            violated = 1'b0;
    end

    // The sequencer is only defined for EN rising 10 us after VDD is up
    always @(posedge en)
        if (vdd_ok && $realtime - vdd_in_range_at < VDD_QUIET_NS)
            flag($sformatf("EN rose %0.3f us after VDD entered its range",
                           ($realtime - vdd_in_range_at) / 1000.0));

    assign seq_en = en && vdd_ok && !violated;
    assign ready  = violated ? 1'bx : seq_ready;

    // ========================================================================
    // Output
    // ========================================================================

    real     target, tau_ns, settled;
    realtime released_at;

    always @*
        target = vdda - (VOS_V + GAIN * (vt_sensor + trim_shift(trim)));

    // VOUT leaves VSS at RELEASE and comes within 1 mV of its final value
    // T_WAKE_US later, as a single time constant.
    always @(posedge sensor_release) begin
        released_at = $realtime;
        tau_ns      = 1000.0 * T_WAKE_US / $ln(target / SETTLE_BAND);
        settled     = 0.0;
        while (sensor_release === 1'b1 && !violated) begin
            settled = target + (settled - target) * $exp(-STEP_NS / tau_ns);
            #(STEP_NS);
        end

        // Cleared as the loop ends, so no later RELEASE shows the old value
        settled = 0.0;
    end

    always @* begin
        if (violated || !vdda_ok) begin
            vout = unknown;
            idda = unknown;
        end else if (sensor_release === 1'b1) begin
            vout = settled;
            idda = IDDA_ACTIVE_A;
        end else begin
            vout = 0.0;
            idda = IDDA_PD_A;
        end
    end

endmodule
