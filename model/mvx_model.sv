// ----------------------------------------------------------------------------
// mvx_model.sv  real-number timed model of the majvtx macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module mvx_model #(
    // Defaults are the tt parameters that bench model takes, as in
    // model/params/tt.txt. +mvx_params=FILE replaces them at time zero with
    // a corner's file from model/params.

    // Transfer at trim code 32,
    // VDDA - VOUT = VOS_V + GAIN * |VT| + K_VDDA * (VDDA - VDDA_NOM_V)
    parameter real VOS_V         = 0.000571029,
    parameter real GAIN          = 0.997741,
    parameter real K_VDDA        = 0.00415881,
    parameter real VDDA_NOM_V    = 3.3,

    // Trim, through the sensor's UICM operating point
    parameter real SLOPE_N       = 1.50211,
    parameter real TEMP_C        = 27,

    // RELEASE to the analog running, and START's fall to VOUT within 1 mV
    parameter real T_OK_US       = 3.02883,
    parameter real T_SETTLE_US   = 8.07415,

    // Supply monitor: rising and falling trips of VDDA, and the VDDA slope
    // above which ANALOG_OK is held low
    parameter real VDDA_RISE_V   = 2.88,
    parameter real VDDA_FALL_V   = 2.84,
    parameter real SLOPE_MV_US   = 1.0,

    // VDDA current. IDDA_ACTIVE_A is the current once READY is high and is
    // held from RELEASE on; the several times larger current while START
    // holds is not modelled (datasheet, section 7)
    parameter real IDDA_ACTIVE_A = 9.42999e-06,
    parameter real IDDA_PD_A     = 5.30558e-09,

    // Output update step while VOUT settles
    parameter real STEP_NS       = 50.0,

    // Averaging time of the monitor's slope term
    parameter real SLOPE_TAU_US  = 1.0,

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

    // Sink of 50 fixed fingers and the code's, 82 at code 32
    localparam real SINK_FIXED   = 50.0;
    localparam real SINK_NOMINAL = 82.0;
    localparam real ID_OVER_IS   = 1.54;

    real unknown;
    initial unknown = $sqrt(-1.0);

    // ========================================================================
    // Parameters in use
    // ========================================================================

    real vos_v         = VOS_V;
    real gain          = GAIN;
    real k_vdda        = K_VDDA;
    real vdda_nom_v    = VDDA_NOM_V;
    real slope_n       = SLOPE_N;
    real temp_c        = TEMP_C;
    real t_ok_us       = T_OK_US;
    real t_settle_us   = T_SETTLE_US;
    real idda_active_a = IDDA_ACTIVE_A;
    real idda_pd_a     = IDDA_PD_A;
    real vdda_rise_v   = VDDA_RISE_V;
    real vdda_fall_v   = VDDA_FALL_V;
    real slope_mv_us   = SLOPE_MV_US;

    localparam int PARAMETERS = 13;

    // Icarus cannot take a case statement on a string, hence the chain
    function automatic int parameter_index(input string name);
        if (name == "VOS_V")         return 0;
        if (name == "GAIN")          return 1;
        if (name == "K_VDDA")        return 2;
        if (name == "VDDA_NOM_V")    return 3;
        if (name == "SLOPE_N")       return 4;
        if (name == "TEMP_C")        return 5;
        if (name == "T_OK_US")       return 6;
        if (name == "T_SETTLE_US")   return 7;
        if (name == "IDDA_ACTIVE_A") return 8;
        if (name == "IDDA_PD_A")     return 9;
        if (name == "VDDA_RISE_V")   return 10;
        if (name == "VDDA_FALL_V")   return 11;
        if (name == "SLOPE_MV_US")   return 12;
        return PARAMETERS;
    endfunction

    // One "NAME = value" a line, every name once; blank lines and lines
    // starting with # are skipped. Anything else stops the simulation, so
    // that no corner runs on a default by mistake.
    task automatic read_parameters(input string path);
        int    file, fields, line_number, index, found;
        string line, name;
        real   value;
        bit    seen [PARAMETERS];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open the parameter file %s", path);
        line_number = 0;
        found       = 0;
        foreach (seen[position])
            seen[position] = 1'b0;

        while ($fgets(line, file) > 0) begin
            line_number++;
            name   = "";
            fields = $sscanf(line, "%s = %f", name, value);
            if (fields < 1 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "%s line %0d: not NAME = value: %s", path, line_number, line);

            index = parameter_index(name);
            case (index)
                0:       vos_v         = value;
                1:       gain          = value;
                2:       k_vdda        = value;
                3:       vdda_nom_v    = value;
                4:       slope_n       = value;
                5:       temp_c        = value;
                6:       t_ok_us       = value;
                7:       t_settle_us   = value;
                8:       idda_active_a = value;
                9:       idda_pd_a     = value;
                10:      vdda_rise_v   = value;
                11:      vdda_fall_v   = value;
                12:      slope_mv_us   = value;
                default: $fatal(1, "%s line %0d: unknown parameter %s", path, line_number, name);
            endcase
            if (seen[index])
                $fatal(1, "%s line %0d: %s given twice", path, line_number, name);
            seen[index] = 1'b1;
            found++;
        end
        $fclose(file);

        if (found != PARAMETERS)
            $fatal(1, "%s: %0d of %0d parameters missing", path, PARAMETERS - found, PARAMETERS);
        if (gain <= 0.0 || t_ok_us < 0.0 || t_settle_us <= 0.0 || slope_n <= 0.0)
            $fatal(1, "%s: GAIN, SLOPE_N and T_SETTLE_US must be positive, T_OK_US not negative",
                   path);
        if (vdda_fall_v > vdda_rise_v || slope_mv_us <= 0.0)
            $fatal(1, "%s: VDDA_FALL_V must not exceed VDDA_RISE_V, and SLOPE_MV_US must be positive",
                   path);
    endtask

    initial begin : parameter_file
        string path;
        if ($value$plusargs("mvx_params=%s", path))
            read_parameters(path);
    end

    // ========================================================================
    // UICM, sensor at VDS = phit
    // ========================================================================

    // (VP - VS) / phit for a normalised current i
    function automatic real uicm_f(input real i);
        real root;
        root = $sqrt(1.0 + i);
        return root - 2.0 + $ln(root - 1.0);
    endfunction

    // Inverse of uicm_f, by bisection on the monotonic function
    function automatic real uicm_reverse(input real target_f);
        real low, high, middle;
        low  = 1.0e-12;
        high = 1.0e6;
        for (int step = 0; step < 120; step++) begin
            middle = $sqrt(low * high);
            if (uicm_f(middle) > target_f)
                high = middle;
            else
                low = middle;
        end
        return $sqrt(low * high);
    endfunction

    // Forward level whose reverse level lies one phit further, for a
    // normalised drain current if - ir. Bisection, 80 halvings.
    function automatic real forward_level(input real id_over_is);
        real low, high, middle, reverse;
        low  = id_over_is + 1.0e-9;
        high = id_over_is * 100.0 + 100.0;
        for (int step = 0; step < 80; step++) begin
            middle  = 0.5 * (low + high);
            reverse = uicm_reverse(uicm_f(middle) - 1.0);
            if (middle - reverse > id_over_is)
                high = middle;
            else
                low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Added VSG for a trim code, zero at code 32 where if = 3
    function automatic real trim_shift(input logic [5:0] code, input real slope, input real celsius);
        real ratio, phit;
        phit  = BOLTZMANN * (celsius + 273.15) / CHARGE;
        ratio = (SINK_FIXED + real'(code)) / SINK_NOMINAL;
        return slope * phit * (uicm_f(forward_level(ID_OVER_IS * ratio))
                               - uicm_f(forward_level(ID_OVER_IS)));
    endfunction

    // ========================================================================
    // Supply rules
    // ========================================================================

    logic    vdda_ok, vdd_ok, violated, vdda_warned;
    realtime vdd_in_range_at;

    always_comb begin
        vdda_ok = vdda >= VDDA_MIN && vdda <= VDDA_MAX;
        vdd_ok  = vdd >= VDD_MIN && vdd <= VDD_MAX;
    end

    initial begin
        violated        = 1'b0;
        vdda_warned     = 1'b0;
        vdd_in_range_at = 0;
    end

    always begin
        @(posedge vdd_ok);
        vdd_in_range_at = $realtime;
    end

    task automatic flag(input string cause);
        if (!violated)
            $error("%0.3f us: %s, so VOUT and READY are invalid until EN falls with both supplies in range",
                   $realtime / 1000.0, cause);
        violated = 1'b1;
    endtask

    always begin
        @(en or vdd_ok or vdda_ok);
        if (vdd > VDD_MAX)
            flag($sformatf("VDD = %0.3f V", vdd));
        else if (vdda > VDDA_MAX)
            flag($sformatf("VDDA = %0.3f V", vdda));
        else if (en === 1'b1 && !vdd_ok)
            flag($sformatf("VDD = %0.3f V with EN high", vdd));
        else if (en !== 1'b0 && en !== 1'b1 && vdd_ok)
            flag("EN unknown");
        else if (en === 1'b0 && vdd_ok && vdda_ok)
            violated = 1'b0;

        // VDDA below its range with EN high leaves VOUT undefined, while
        // READY follows the supply monitor through ANALOG_OK
        if (en === 1'b1 && !vdda_ok && !violated && !vdda_warned)
            $warning("%0.3f us: VDDA = %0.3f V with EN high, so VOUT is invalid until VDDA is back in its range",
                     $realtime / 1000.0, vdda);
        vdda_warned = en === 1'b1 && !vdda_ok;
    end

    // TRIM is held while EN is high: the sink follows the code at once, so a
    // change moves VOUT by up to one trim step with READY still high, and
    // Icarus reads an undriven (z) or unknown bit as 0
    logic [5:0] trim_held;

    always begin
        @(trim or en);
        if (en === 1'b1 && !violated) begin
            if ($isunknown(trim))
                $warning("%0.3f us: TRIM = %b with EN high, so the model reads its unknown bits as 0",
                         $realtime / 1000.0, trim);
            else if (trim !== trim_held)
                $warning("%0.3f us: TRIM changed from %b to %b with EN high, so VOUT moves while READY stays high",
                         $realtime / 1000.0, trim_held, trim);
        end
        trim_held = trim;
    end

    // The sequencer is only defined for EN rising 10 us after VDD is up
    always begin
        @(posedge en);
        if (vdd_ok && $realtime - vdd_in_range_at < VDD_QUIET_NS)
            flag($sformatf("EN rose %0.3f us after VDD entered its range",
                           ($realtime - vdd_in_range_at) / 1000.0));
    end

    // ========================================================================
    // Sequencer
    // ========================================================================

    logic seq_en, analog_ok;
    logic sensor_release, start, seq_ready;

    assign seq_en = en && vdd_ok && !violated;

    mvx_seq #(.READY_CYCLES(READY_CYCLES)) seq (
        .clk            (clk),
        .en             (seq_en),
        .analog_ok      (analog_ok),
        .sensor_release (sensor_release),
        .start          (start),
        .ready          (seq_ready)
    );

    // A two-state simulator has no x, so there READY shows low while the
    // reading is invalid.
`ifdef VERILATOR
    assign ready = violated && en !== 1'b0 ? 1'b0 : seq_ready;
`else
    assign ready = violated && en !== 1'b0 ? 1'bx : seq_ready;
`endif

    // ========================================================================
    // Supply monitor
    // ========================================================================

    // The monitor is off in power-down and starts with RELEASE, its output
    // low. Its level has hysteresis: high from the rising trip up, and low
    // again only below the falling trip.
    logic level_ok;

    always begin
        if (sensor_release !== 1'b1)
            level_ok = 1'b0;
        else if (vdda >= vdda_rise_v)
            level_ok = 1'b1;
        else if (vdda < vdda_fall_v)
            level_ok = 1'b0;
        @(sensor_release or vdda or vdda_rise_v or vdda_fall_v);
    end

    // Slope term: dVDDA/dt in mV/us, averaged exponentially over
    // SLOPE_TAU_US, must stay within SLOPE_MV_US either way. It is taken
    // every STEP_NS, half a step off the CLK grid, so that the synchroniser
    // never samples ANALOG_OK in the time step in which it changes.
    real  slope_mv_per_us;
    logic still;

    always begin : slope_term
        real previous_v, decay;
        slope_mv_per_us = 0.0;
        still           = 1'b1;
        wait (sensor_release === 1'b1);
        previous_v = vdda;
        decay      = $exp(-STEP_NS / (1000.0 * SLOPE_TAU_US));
        #(STEP_NS / 2.0);
        while (sensor_release === 1'b1) begin
            slope_mv_per_us = decay * slope_mv_per_us
                              + (1.0 - decay) * 1.0e6 * (vdda - previous_v) / STEP_NS;
            previous_v      = vdda;
            still           = slope_mv_per_us <= slope_mv_us && slope_mv_per_us >= -slope_mv_us;
            #(STEP_NS);
        end
    end

    // ========================================================================
    // Analog ok
    // ========================================================================

    // The reference runs T_OK_US after RELEASE, counted again from the
    // monitor's return when VDDA fell below the falling trip, since the
    // model cannot tell a dip that the reference rides out from one that
    // stops it. The time is taken in steps of STEP_NS.
    logic    reference_running;
    realtime armed_at;

    always begin
        reference_running = 1'b0;
        wait (sensor_release === 1'b1 && level_ok);
        armed_at = $realtime;
        while (sensor_release === 1'b1 && level_ok && $realtime - armed_at < 1000.0 * t_ok_us)
            #(STEP_NS);
        if (sensor_release === 1'b1 && level_ok) begin
            reference_running = 1'b1;
            wait (sensor_release !== 1'b1 || !level_ok);
        end
    end

    assign analog_ok = level_ok && still && reference_running;

    // ========================================================================
    // Output
    // ========================================================================

    real trim_term, target, reading;

    // Evaluated on its inputs' changes alone, because Verilator would
    // otherwise run the bisections on every evaluation of the model
    always begin
        trim_term = trim_shift(trim, slope_n, temp_c);
        @(trim or slope_n or temp_c);
    end

    always @*
        target = vdda - (vos_v + gain * (vt_sensor + trim_term) + k_vdda * (vdda - vdda_nom_v));

    // While START holds the sensor's gate at its source, the buffer copies
    // VDDA. From START's fall VOUT approaches its reading with one time
    // constant, set so that it is within 1 mV T_SETTLE_US later.
    always begin : settle
        real gap, tau_ns;
        if (sensor_release === 1'b1 && reference_running && start === 1'b0) begin
            gap    = reading > target ? reading - target : target - reading;
            tau_ns = 1000.0 * t_settle_us / $ln(gap > 2.0 * SETTLE_BAND ? gap / SETTLE_BAND : 2.0);
            while (sensor_release === 1'b1 && reference_running && start === 1'b0) begin
                reading = target + (reading - target) * $exp(-STEP_NS / tau_ns);
                #(STEP_NS);
            end
        end else begin
            reading = sensor_release === 1'b1 && reference_running ? vdda : 0.0;
            @(sensor_release or reference_running or start or vdda);
        end
    end

    // EN low gives power-down whatever the supplies, with no current while
    // VDDA is not above 0 V
    always @* begin
        if (violated && en !== 1'b0) begin
            vout = unknown;
            idda = unknown;
        end else if (en === 1'b1 && !vdda_ok) begin
            vout = unknown;
            idda = unknown;
        end else if (sensor_release !== 1'b1) begin
            vout = 0.0;
            idda = vdda > 0.0 ? idda_pd_a : 0.0;
        end else if (!reference_running) begin
            vout = 0.0;
            idda = idda_active_a;
        end else if (start === 1'b1) begin
            vout = vdda;
            idda = idda_active_a;
        end else begin
            vout = reading;
            idda = idda_active_a;
        end
    end

endmodule
