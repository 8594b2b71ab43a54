// ----------------------------------------------------------------------------
// seq_tb.sv  sequencer and pin rules, checked on the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_tb;

    // ========================================================================
    // Model and pin rules
    // ========================================================================

    localparam real     VOS_V         = -0.00155;
    localparam real     GAIN          = 0.9972;
    // A VDDA term larger than the kit's, so that 0.3 V moves VOUT by more
    // than the 1 mV band
    localparam real     K_VDDA        = 0.012;
    localparam real     VDDA_NOM_V    = 3.3;
    localparam real     IDDA_ACTIVE_A = 10.25e-6;
    localparam real     IDDA_PD_A     = 2.0e-9;
    localparam int      TRIM_CODE     = 32;

    // A whole number of the model's 50 ns steps, clear of the CLK grid
    localparam real     T_OK_US       = 12.4;
    localparam real     T_SETTLE_US   = 9.0;

    // Supply monitor. The slope term's averaging time is short enough that
    // after every fast step below T_OK_US sets when ANALOG_OK returns.
    localparam real     VDDA_RISE_V   = 2.88;
    localparam real     VDDA_FALL_V   = 2.84;
    localparam real     SLOPE_MV_US   = 1.0;
    localparam real     SLOPE_TAU_US  = 1.0;
    localparam realtime MODEL_STEP    = 50.0;

    localparam int      READY_CYCLES  = 45;
    localparam int      RELEASE_EDGE  = 3;
    localparam realtime PERIOD        = 1000.0;
    localparam realtime GLITCH        = 500.0;
    localparam realtime SECOND_GAP    = 5_000.0;
    localparam realtime VDD_QUIET     = 10_000.0;
    localparam real     VOUT_BAND     = 1.0e-3;

    // ANALOG_OK is first sampled OK_EDGE rises after EN when it rises
    // T_OK_US after RELEASE; START then falls 3 rises and READY
    // READY_CYCLES - 2 rises after that sample.
    localparam int      OK_EDGE       = RELEASE_EDGE + int'($ceil(1000.0 * T_OK_US / PERIOD));
    localparam int      READY_EDGE    = OK_EDGE + READY_CYCLES - 2;

    localparam real     VDDA_ON       = 3.3;
    localparam real     VDDA_LOW      = 3.0;
    localparam real     VDDA_HIGH     = 3.6;
    localparam real     VDDA_DIP      = 2.8;
    localparam real     VDDA_BAND     = 2.86;
    localparam real     VDDA_RAMPED   = 3.5;
    localparam real     VDDA_OVER     = 3.8;
    localparam real     VDD_ON        = 1.2;

    // Sensor |VT| of the successive readings
    localparam real     VT_FIRST      = 0.62;
    localparam real     VT_SECOND     = 0.91;
    localparam real     VT_THIRD      = 0.74;

    real        vdda, vdd, vt_sensor, vout, idda;
    logic       en, clk, ready;
    logic [5:0] trim;

    mvx_model #(
        .VOS_V         (VOS_V),
        .GAIN          (GAIN),
        .K_VDDA        (K_VDDA),
        .VDDA_NOM_V    (VDDA_NOM_V),
        .T_OK_US       (T_OK_US),
        .T_SETTLE_US   (T_SETTLE_US),
        .VDDA_RISE_V   (VDDA_RISE_V),
        .VDDA_FALL_V   (VDDA_FALL_V),
        .SLOPE_MV_US   (SLOPE_MV_US),
        .SLOPE_TAU_US  (SLOPE_TAU_US),
        .IDDA_ACTIVE_A (IDDA_ACTIVE_A),
        .IDDA_PD_A     (IDDA_PD_A),
        .READY_CYCLES  (READY_CYCLES)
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

    // ========================================================================
    // Clock and random phases
    // ========================================================================

    // 1 MHz, rising at 500 ns and every 1 us after. A stopped clock holds
    // its level and restarts on the same grid.
    bit      clock_on = 1'b1;
    realtime clock_rise;

    initial clk = 1'b0;

    always #(PERIOD / 2)
        if (clock_on)
            clk = ~clk;

    always @(posedge clk)
        clock_rise = $realtime;

    integer seed = 11;

    // EN moves at these phases after a CLK rise, 5 ns or more off both edges
    function automatic realtime draw_phase();
        int picoseconds;
        picoseconds = $dist_uniform(seed, 5_000, 490_000);
        if ($dist_uniform(seed, 0, 1) == 1)
            picoseconds += 500_000;
        return picoseconds / 1000.0;
    endfunction

    task automatic async_delay();
        realtime target;
        target = clock_rise + draw_phase();
        while (target <= $realtime)
            target += PERIOD;
        #(target - $realtime);
    endtask

    // ========================================================================
    // Checks
    // ========================================================================

    string label = "power_up";
    int    checks, failures;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.3fus %s %s", $realtime / 1000.0, label, what);
        end
    endtask

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    function automatic real expected_vout();
        return vdda - (VOS_V + GAIN * vt_sensor + K_VDDA * (vdda - VDDA_NOM_V));
    endfunction

    function automatic bit vout_valid();
        real error;
        error = vout - expected_vout();
        return error <= VOUT_BAND && error >= -VOUT_BAND;
    endfunction

    task automatic check_power_down(input string when);
        check(ready === 1'b0, $sformatf("READY low %s, got %b", when, ready));
        check(vout == 0.0, $sformatf("VOUT at VSS %s, got %g V", when, vout));
        check(idda == IDDA_PD_A, $sformatf("IDDA at its power-down value %s, got %g A", when, idda));
    endtask

    task automatic check_ready_valid(input string when);
        check(ready === 1'b1, $sformatf("READY high %s, got %b", when, ready));
        check(vout_valid(), $sformatf("VOUT within 1 mV of %.6f V %s, got %.6f V",
                                      expected_vout(), when, vout));
        check(idda == IDDA_ACTIVE_A, $sformatf("IDDA at its active value %s, got %g A", when, idda));
    endtask

    task automatic check_unknown(input string when);
        check(ready === 1'bx, $sformatf("READY x %s, got %b", when, ready));
        check(is_nan(vout), $sformatf("VOUT unknown (NaN) %s, got %g V", when, vout));
    endtask

    // ========================================================================
    // Monitors
    // ========================================================================

    int      edges;
    realtime edge_rise;
    int      ready_rises, ready_fell_edge;
    realtime ready_fell_at;
    int      ready_edge = READY_EDGE;
    logic    ready_before = 1'b0;
    bit      unknown_allowed = 1'b1;
    bit      ready_may_fall = 1'b0;
    bit      vdda_moving = 1'b0;

    // CLK rises since EN rose
    always @(posedge en)
        edges = 0;

    always @(posedge clk)
        if (en === 1'b1) begin
            edges++;
            edge_rise = $realtime;
        end

    always @(ready) begin
        if (ready === 1'b1) begin
            ready_rises++;
            check(en === 1'b1 && edges == ready_edge && $realtime == edge_rise,
                  $sformatf("READY rises only on CLK edge %0d after EN, rose after edge %0d",
                            ready_edge, edges));
        end else if (ready === 1'b0 && ready_before === 1'b1) begin
            ready_fell_edge = edges;
            ready_fell_at   = $realtime;
            check(en === 1'b0 || ready_may_fall, "READY falls only with EN or the analog");
        end
        ready_before = ready;
    end

    // While EN is high VOUT sits at VSS until the analog runs, at VDDA
    // while START holds, and then falls to its final value. Every change is
    // checked, so a zero-width step counts too, except while VDDA ramps.
    real vout_before = 0.0;

    always @(vout) begin
        if (!unknown_allowed && !vdda_moving && en === 1'b1)
            check(vout == 0.0 || vout == vdda
                  || (vout <= vout_before && vout >= expected_vout() - VOUT_BAND),
                  $sformatf("VOUT at VSS, at VDDA or falling from %.6f V to %.6f V, stepped to %.6f V",
                            vout_before, expected_vout(), vout));
        vout_before = vout;
    end

    // Only the flagged supply states may leave READY or VOUT unknown
    always @(ready or vout)
        if (!unknown_allowed)
            check((ready === 1'b0 || ready === 1'b1) && !is_nan(vout),
                  $sformatf("READY %b and VOUT %g V known outside a flagged state", ready, vout));

    // ========================================================================
    // Stimulus steps
    // ========================================================================

    // EN rises now, the outputs staying in power-down
    task automatic enable();
        ready_edge = READY_EDGE;
        en         = 1'b1;
        #0.001;
        check_power_down("as EN rises");
    endtask

    realtime en_fell;

    // EN falls now and the outputs clear in the same time step
    task automatic disable_en(input string when);
        en_fell = $realtime;
        en      = 1'b0;
        #0.001;
        check_power_down($sformatf("at once when EN falls %s", when));
    endtask

    // CLK rises FIRST to LAST after EN rose, checked 1 ps after each, with
    // ANALOG_OK first sampled on ok_edge
    task automatic follow(input int first, input int last, input int ok_edge = OK_EDGE);
        ready_edge = ok_edge + READY_CYCLES - 2;
        for (int edge_number = first; edge_number <= last; edge_number++) begin
            @(posedge clk);
            #0.001;
            check(ready === (edge_number >= ready_edge),
                  $sformatf("READY %b after CLK edge %0d", ready, edge_number));
            check(idda == (edge_number >= RELEASE_EDGE ? IDDA_ACTIVE_A : IDDA_PD_A),
                  $sformatf("IDDA %g A after CLK edge %0d", idda, edge_number));
            if (edge_number < ok_edge)
                check(vout == 0.0, $sformatf("VOUT %g V before the analog runs, edge %0d",
                                             vout, edge_number));
            else if (edge_number < ok_edge + 3)
                check(vout == vdda, $sformatf("VOUT %g V at VDDA while START holds, edge %0d",
                                              vout, edge_number));
            else
                check(vout < vdda, $sformatf("VOUT %g V below VDDA once START falls, edge %0d",
                                             vout, edge_number));
            if (edge_number == ready_edge)
                check(vout_valid(), $sformatf("VOUT within 1 mV of %.6f V at READY, got %.6f V",
                                              expected_vout(), vout));
        end
    endtask

    // The CLK rise, counted from EN, on which ANALOG_OK is first sampled
    // when the analog runs from ok_time on. The clock must run until then.
    function automatic int ok_edge_at(input realtime ok_time);
        return edges + int'($floor((ok_time - clock_rise) / PERIOD)) + 1;
    endfunction

    task automatic hold_ready(input int rises);
        repeat (rises) begin
            @(posedge clk);
            #0.001;
            check_ready_valid("after READY");
        end
    endtask

    task automatic watch_power_down(input int rises, input string when);
        repeat (rises) begin
            @(posedge clk);
            #0.001;
            check_power_down(when);
        end
    endtask

    task automatic reading();
        async_delay();
        enable();
        follow(1, READY_EDGE);
    endtask

    // EN low for 500 ns, then high again, the reading starting over
    task automatic glitch_low();
        realtime fall;
        fall = $realtime;
        disable_en("for a glitch");
        #(fall + GLITCH - 0.001 - $realtime);
        check_power_down("through the glitch");
        #0.001;
        enable();
        follow(1, READY_EDGE);
    endtask

    // EN high for 500 ns in power-down, starting PHASE after a CLK rise
    task automatic pulse_high(input realtime phase);
        int rises;
        rises = ready_rises;
        @(posedge clk);
        #(phase);
        enable();
        #(GLITCH - 0.001);
        disable_en("after a pulse");
        watch_power_down(READY_EDGE + 5, "after a pulse");
        check(ready_rises == rises, "no READY from a 500 ns pulse");
    endtask

    task automatic stop_clock(input logic level);
        if (clk !== level)
            @(clk);
        #(PERIOD / 4);
        clock_on = 1'b0;
    endtask

    task automatic start_clock();
        clock_on = 1'b1;
    endtask

    task automatic expect_message(input string severity, input string cause);
        $display("expect %s: %s", severity, cause);
    endtask

    task automatic set_vdd(input real value, input realtime after);
        #(after);
        vdd = value;
    endtask

    // VDD from 0 up to the lower edge of its range, entered now
    realtime vdd_entered;

    task automatic vdd_up();
        set_vdd(0.6, 400.0);
        set_vdd(1.05, 400.0);
        set_vdd(1.10, draw_phase());
        vdd_entered = $realtime;
    endtask

    task automatic wait_vdd_quiet();
        if (vdd_entered + VDD_QUIET > $realtime)
            #(vdd_entered + VDD_QUIET - $realtime);
        async_delay();
    endtask

    // VDDA below its range and the falling trip for WIDTH with EN high:
    // VOUT unknown and READY low at once, then VOUT at VSS until the analog
    // runs again. Returns the CLK rise that samples ANALOG_OK again.
    realtime dipped_at;

    task automatic vdda_dip(input realtime width, output int ok_edge);
        realtime back;
        unknown_allowed = 1'b1;
        expect_message("warning", "VDDA below its range with EN high");
        vdda      = VDDA_DIP;
        dipped_at = $realtime;
        #0.001;
        check(is_nan(vout) && is_nan(idda), $sformatf("VOUT and IDDA unknown as VDDA dips, got %g V, %g A",
                                                      vout, idda));
        check(ready === 1'b0, $sformatf("READY low at once as VDDA dips, got %b", ready));
        #(width - 0.001);
        vdda = VDDA_ON;
        back = $realtime;
        #0.001;
        check(vout == 0.0, $sformatf("VOUT at VSS once VDDA is back, got %g V", vout));
        check(idda == IDDA_ACTIVE_A, $sformatf("IDDA active once VDDA is back, got %g A", idda));
        vout_before     = vout;
        unknown_allowed = 1'b0;
        ok_edge = ok_edge_at(back + 1000.0 * T_OK_US);
    endtask

    // READY fell as VDDA dipped and stays low on the CLK rises after it
    task automatic watch_ready_fall(input int rises);
        check(ready_fell_at == dipped_at, "READY falls in the time step in which VDDA dips");
        repeat (rises) begin
            @(posedge clk);
            #0.001;
            check(ready === 1'b0, $sformatf("READY %b after the dip", ready));
            check(vout == 0.0, $sformatf("VOUT at VSS after the dip, got %g V", vout));
        end
    endtask

    // CLK rise on which the sequencer first samples the model's ANALOG_OK
    // high, waiting for it at most MAX_RISES
    task automatic wait_analog_ok(input int max_rises, output int ok_edge);
        int rises;
        rises = 0;
        while (dut.analog_ok !== 1'b1 && rises < max_rises) begin
            @(posedge clk or posedge dut.analog_ok);
            if (dut.analog_ok !== 1'b1)
                rises++;
        end
        check(dut.analog_ok === 1'b1, $sformatf("ANALOG_OK back within %0d CLK rises", max_rises));
        ok_edge = ok_edge_at($realtime);
    endtask

    // READY low on every CLK rise before ok_edge + READY_CYCLES - 2 and
    // high from it on, up to rise LAST
    task automatic follow_ready(input int ok_edge, input int last);
        ready_edge = ok_edge + READY_CYCLES - 2;
        while (edges < last) begin
            @(posedge clk);
            #0.001;
            check(ready === (edges >= ready_edge),
                  $sformatf("READY %b after CLK edge %0d, rising on %0d", ready, edges, ready_edge));
        end
    endtask

    // ========================================================================
    // Cases
    // ========================================================================

    int      ok_edge, dip_edge;
    realtime ok_time, moved_at;

    initial begin
        vdda      = 0.0;
        vdd       = 0.0;
        vt_sensor = VT_FIRST;
        trim      = 6'(TRIM_CODE);
        en        = 1'b0;

        // Power-up: VDDA, then VDD, EN low throughout
        for (int step = 1; step <= 32; step++)
            #100 vdda = 0.1 * step;
        #100 vdda = VDDA_ON;
        #1_000;
        vdd_up();
        set_vdd(VDD_ON, 400.0);
        #(vdd_entered + 2 * VDD_QUIET - $realtime);
        unknown_allowed = 1'b0;
        watch_power_down(3, "after power-up");

        // ------------------------------------------------------------ a
        label = "a_normal";
        check_power_down("before EN");
        reading();
        hold_ready(10);
        async_delay();
        disable_en("after READY");
        watch_power_down(3, "after the reading");

        // ------------------------------------------------------------ e
        label = "e_second";
        vt_sensor = VT_SECOND;
        #(en_fell + SECOND_GAP - $realtime);
        check_power_down("before the second EN");
        enable();
        follow(1, READY_EDGE);
        hold_ready(3);
        async_delay();
        disable_en("after the second reading");
        watch_power_down(10, "after the second reading");

        // ------------------------------------------------------------ b
        label = "b_glitch_before_ready";
        vt_sensor = VT_THIRD;
        async_delay();
        enable();
        follow(1, 20);
        async_delay();
        glitch_low();
        hold_ready(3);

        label = "b_glitch_after_ready";
        async_delay();
        glitch_low();
        hold_ready(3);
        async_delay();
        disable_en("after READY");
        watch_power_down(5, "after the glitches");

        label = "b_pulse";
        pulse_high(100.0);
        pulse_high(700.0);
        pulse_high(draw_phase());

        // ------------------------------------------------------------ c
        label = "c_stop_before_ready";
        vdda = VDDA_HIGH;
        async_delay();
        enable();
        follow(1, 30);
        stop_clock(1'b1);
        repeat (30) begin
            #(PERIOD);
            check(ready === 1'b0, "READY low while CLK is stopped");
            check(idda == IDDA_ACTIVE_A, "IDDA active while CLK is stopped after release");
        end
        start_clock();
        follow(31, READY_EDGE);
        hold_ready(3);

        label = "c_stop_after_ready";
        stop_clock(1'b0);
        repeat (30) begin
            #(PERIOD);
            check_ready_valid("while CLK is stopped");
        end
        async_delay();
        disable_en("while CLK is stopped");
        #(3 * PERIOD);
        check_power_down("while CLK is stopped");
        start_clock();
        watch_power_down(5, "after CLK restarts");

        // The analog comes up while CLK is stopped, and the first rise
        // after the stop samples it
        label = "c_stop_before_ok";
        vdda = VDDA_ON;
        async_delay();
        enable();
        follow(1, 8);
        stop_clock(1'b0);
        repeat (20) begin
            #(PERIOD);
            check(ready === 1'b0, "READY low while CLK is stopped");
        end
        check(vout == vdda, $sformatf("VOUT at VDDA while START holds with CLK stopped, got %g V",
                                      vout));
        start_clock();
        follow(9, 9 + READY_CYCLES - 2, 9);
        hold_ready(3);
        async_delay();
        disable_en("after READY");
        watch_power_down(3, "after the reading");

        // ------------------------------------------------------------ f
        // VDDA below its range before READY: the reading starts again
        label = "f_vdda_dip_before_ready";
        async_delay();
        enable();
        follow(1, 30);
        async_delay();
        ready_may_fall = 1'b0;
        vdda_dip(2_000.0, ok_edge);
        follow(edges + 1, ok_edge + READY_CYCLES - 2, ok_edge);
        hold_ready(3);

        // VDDA below its range after READY: READY falls as VDDA dips,
        // with no CLK edge
        label = "f_vdda_dip_after_ready";
        async_delay();
        ready_may_fall = 1'b1;
        dip_edge = edges + 1;
        vdda_dip(4_000.0, ok_edge);
        check(edges == dip_edge + 3, $sformatf("4 us dip over rises %0d to %0d", dip_edge, edges));
        check(ready_fell_at == dipped_at, "READY falls in the time step in which VDDA dips");
        ready_may_fall = 1'b0;
        follow(edges + 1, ok_edge + READY_CYCLES - 2, ok_edge);
        hold_ready(3);

        // A 300 ns dip between two CLK rises restarts the analog as well
        label = "f_vdda_glitch";
        @(posedge clk);
        #(200.0);
        ready_may_fall = 1'b1;
        vdda_dip(300.0, ok_edge);
        watch_ready_fall(3);
        ready_may_fall = 1'b0;
        follow(edges + 1, ok_edge + READY_CYCLES - 2, ok_edge);
        hold_ready(3);
        async_delay();
        disable_en("after READY");
        watch_power_down(3, "after the dips");

        // EN rises with VDDA below its range and the monitor's trips, and
        // the analog starts once VDDA is back
        label = "f_vdda_late";
        vdda = VDDA_DIP;
        #(5 * PERIOD);
        async_delay();
        unknown_allowed = 1'b1;
        expect_message("warning", "VDDA below its range with EN high");
        en = 1'b1;
        #0.001;
        check(ready === 1'b0 && is_nan(vout), $sformatf("READY low and VOUT unknown, got %b and %g V",
                                                        ready, vout));
        repeat (20) @(posedge clk);
        async_delay();
        vdda = VDDA_ON;
        ok_time = $realtime + 1000.0 * T_OK_US;
        #0.001;
        check(vout == 0.0, $sformatf("VOUT at VSS once VDDA is in range, got %g V", vout));
        vout_before     = vout;
        unknown_allowed = 1'b0;
        ok_edge = ok_edge_at(ok_time);
        follow(edges + 1, ok_edge + READY_CYCLES - 2, ok_edge);
        hold_ready(2);
        async_delay();
        disable_en("after READY");
        watch_power_down(3, "after the late VDDA");

        // ------------------------------------------------------------ g
        // A fast step into the band between the monitor's trips: the slope
        // term alone holds ANALOG_OK low, for about 6 us, and READY returns
        // with VDDA still in the band
        label = "g_hysteresis";
        reading();
        hold_ready(2);
        async_delay();
        unknown_allowed = 1'b1;
        ready_may_fall  = 1'b1;
        expect_message("warning", "VDDA below its range with EN high");
        vdda     = VDDA_BAND;
        moved_at = $realtime;
        #(MODEL_STEP);
        check(ready === 1'b0, $sformatf("READY low within one model step of the fast step, got %b",
                                        ready));
        wait_analog_ok(20, ok_edge);
        check($realtime - moved_at > 5_000.0 && $realtime - moved_at < 8_000.0,
              $sformatf("slope term holds ANALOG_OK low for %0.3f us after a 440 mV step",
                        ($realtime - moved_at) / 1000.0));
        ready_may_fall = 1'b0;
        follow_ready(ok_edge, ok_edge + READY_CYCLES + 2);

        // A slow fall at 0.5 mV/us keeps READY high down to the falling
        // trip and clears it as VDDA crosses it
        ready_may_fall = 1'b1;
        while (vdda >= VDDA_FALL_V) begin
            check(ready === 1'b1, $sformatf("READY high at %.5f V, above the falling trip", vdda));
            #(100.0) vdda -= 0.05e-3;
        end
        moved_at = $realtime;
        #0.001;
        check(ready === 1'b0 && ready_fell_at == moved_at,
              $sformatf("READY falls as VDDA crosses the falling trip, got %b", ready));
        ready_may_fall = 1'b0;

        // A slow rise keeps ANALOG_OK low up to the rising trip, and the
        // reference is counted again from it
        while (vdda < VDDA_RISE_V) begin
            check(dut.analog_ok === 1'b0 && ready === 1'b0,
                  $sformatf("ANALOG_OK %b and READY %b at %.5f V, below the rising trip",
                            dut.analog_ok, ready, vdda));
            #(100.0) vdda += 0.05e-3;
        end
        ok_edge = ok_edge_at($realtime + 1000.0 * T_OK_US);
        follow_ready(ok_edge, ok_edge + READY_CYCLES + 2);
        async_delay();
        disable_en("in the band between the trips");
        vdda = VDDA_ON;
        unknown_allowed = 1'b0;
        watch_power_down(3, "after the band");

        // A 10 mV/us ramp after READY: the slope term clears READY within
        // 1 us, and the reading starts again once VDDA is still
        label = "g_slope";
        reading();
        hold_ready(2);
        async_delay();
        ready_may_fall = 1'b1;
        vdda_moving    = 1'b1;
        for (int step = 1; vdda < VDDA_RAMPED; step++) begin
            #(100.0) vdda = VDDA_ON + 1.0e-3 * step;
            if (step == 10)
                check(ready === 1'b0, $sformatf("READY low 1 us into a 10 mV/us ramp, got %b", ready));
        end
        vdda_moving = 1'b0;
        moved_at    = $realtime;
        wait_analog_ok(10, ok_edge);
        check($realtime - moved_at < 3_000.0,
              $sformatf("ANALOG_OK back %0.3f us after the ramp ends", ($realtime - moved_at) / 1000.0));
        ready_may_fall = 1'b0;
        follow_ready(ok_edge, ok_edge + READY_CYCLES - 2);
        check_ready_valid("after the ramp");

        // A ramp down at 0.3 mV/us, below the slope threshold, leaves READY
        // high and VOUT within its band
        for (int step = 1; step <= 1000; step++) begin
            #(100.0) vdda = VDDA_RAMPED - 0.03e-3 * step;
            if (step % 10 == 0)
                check(ready === 1'b1 && vout_valid(),
                      $sformatf("READY %b and VOUT %.6f V for %.6f V while VDDA ramps slowly",
                                ready, vout, expected_vout()));
        end
        hold_ready(3);
        async_delay();
        disable_en("after the ramps");
        vdda = VDDA_ON;
        watch_power_down(3, "after the ramps");

        // ------------------------------------------------------------ d
        // VDD lost after READY, EN falls while VDD is off
        label = "d_vdd_lost_after_ready";
        vdda = VDDA_LOW;
        reading();
        hold_ready(2);
        async_delay();
        unknown_allowed = 1'b1;
        set_vdd(1.10, 0.0);
        expect_message("error", "VDD below its range with EN high");
        set_vdd(1.05, 200.0);
        #0.001;
        check_unknown("at once when VDD leaves its range");
        set_vdd(0.6, 200.0);
        set_vdd(0.0, 200.0);
        repeat (5) begin
            @(posedge clk);
            #0.001;
            check_unknown("with VDD off and EN high");
        end
        async_delay();
        disable_en("with VDD off");
        unknown_allowed = 1'b0;
        watch_power_down(5, "with VDD off and EN low");
        vdd_up();
        #0.001;
        check_power_down("at once when VDD is back with EN low");
        set_vdd(VDD_ON, 400.0);
        wait_vdd_quiet();
        enable();
        follow(1, READY_EDGE);
        hold_ready(2);
        async_delay();
        disable_en("after READY");

        // VDD lost before READY, back while EN is still high
        label = "d_vdd_lost_before_ready";
        vt_sensor = VT_SECOND;
        wait_vdd_quiet();
        enable();
        follow(1, 30);
        async_delay();
        unknown_allowed = 1'b1;
        expect_message("error", "VDD below its range with EN high");
        vdd = 0.9;
        #0.001;
        check_unknown("at once when VDD leaves its range");
        repeat (5) begin
            @(posedge clk);
            #0.001;
            check_unknown("with VDD low and EN high");
        end
        vdd_up();
        set_vdd(VDD_ON, 400.0);
        repeat (READY_EDGE) begin
            @(posedge clk);
            #0.001;
            check_unknown("with VDD back and EN still high");
        end
        async_delay();
        disable_en("with both supplies in range");
        unknown_allowed = 1'b0;
        watch_power_down(5, "after the flagged reading");
        wait_vdd_quiet();
        enable();
        follow(1, READY_EDGE);
        hold_ready(2);
        async_delay();
        disable_en("after READY");

        // VDD off in sleep is allowed, EN early after VDD returns is not
        label = "d_vdd_off_in_sleep";
        watch_power_down(3, "before VDD falls");
        set_vdd(0.9, draw_phase());
        #0.001;
        check_power_down("as VDD falls with EN low");
        set_vdd(0.0, 300.0);
        watch_power_down(20, "with VDD off in sleep");
        vdd_up();
        #0.001;
        check_power_down("as VDD returns with EN low");
        set_vdd(VDD_ON, 400.0);

        label = "d_en_early";
        #(vdd_entered + 4_000.0 - $realtime);
        async_delay();
        unknown_allowed = 1'b1;
        expect_message("error", "EN within 10 us of VDD entering its range");
        en = 1'b1;
        #0.001;
        check_unknown("when EN rises within 5 us of VDD");
        repeat (READY_EDGE + 5) begin
            @(posedge clk);
            #0.001;
            check_unknown("after an early EN");
        end
        async_delay();
        disable_en("with both supplies in range");
        unknown_allowed = 1'b0;
        watch_power_down(5, "after the early EN");
        vt_sensor = VT_FIRST;
        reading();
        hold_ready(2);
        async_delay();
        disable_en("after READY");
        watch_power_down(3, "after the readings");

        // ------------------------------------------------------------ h
        // VDDA in sleep: off is allowed, over its range is not, and both
        // leave VOUT at VSS and IDDA a number
        label = "h_vdda_in_sleep";
        async_delay();
        vdda = 0.0;
        #0.001;
        check(ready === 1'b0 && vout == 0.0 && idda == 0.0,
              $sformatf("READY low, VOUT and IDDA zero with VDDA off, got %b, %g V, %g A",
                        ready, vout, idda));
        repeat (5) begin
            @(posedge clk);
            #0.001;
            check(ready === 1'b0 && vout == 0.0 && idda == 0.0,
                  $sformatf("READY low, VOUT and IDDA zero with VDDA off, got %b, %g V, %g A",
                            ready, vout, idda));
        end
        vdda = VDDA_ON;
        #0.001;
        check_power_down("as VDDA returns in sleep");
        watch_power_down(5, "with VDDA back in sleep");

        async_delay();
        expect_message("error", "VDDA above its range");
        vdda = VDDA_OVER;
        #0.001;
        check_power_down("with VDDA above its range in sleep");
        watch_power_down(5, "with VDDA above its range in sleep");
        vdda = VDDA_ON;
        watch_power_down(5, "once VDDA is back from above its range");
        reading();
        hold_ready(2);
        async_delay();
        disable_en("after READY");
        watch_power_down(3, "at the end");

        // ------------------------------------------------------------ i
        // TRIM not held while EN is high: the model warns, and READY stays
        // as the sequencer holds it, since the macro cannot see the change
        label = "i_trim_changed";
        reading();
        unknown_allowed = 1'b1;
        async_delay();
        expect_message("warning", "TRIM changed with EN high");
        trim = 6'(TRIM_CODE + 8);
        #0.001;
        check(ready === 1'b1, $sformatf("READY still high as TRIM changes, got %b", ready));
        check(!is_nan(vout) && vout < vdda, $sformatf("VOUT a reading as TRIM changes, got %g V", vout));
        repeat (3) @(posedge clk);
        async_delay();
        disable_en("after TRIM changed");
        trim = 6'(TRIM_CODE);
        watch_power_down(3, "after TRIM changed");

        label = "i_trim_undriven";
        trim = 6'bz;
        async_delay();
        expect_message("warning", "TRIM undriven with EN high");
        enable();
        follow(1, RELEASE_EDGE);
        async_delay();
        disable_en("with TRIM undriven");
        trim = 6'(TRIM_CODE);
        unknown_allowed = 1'b0;
        watch_power_down(3, "after TRIM was undriven");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    end

    // A stalled stimulus is a testbench error, not a count of failures
    initial begin
        #(4_000 * PERIOD);
        $fatal(1, "stimulus still running after %0d CLK periods", 4_000);
    end

endmodule
