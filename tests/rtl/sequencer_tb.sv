// Directed testbench of edge_sequencer against a behavioural power stage
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real CLK_PERIOD = 1000.0 / 256.0;
    localparam real STEP = 0.05;

    logic clk = 1'b0, rst_n, pwm = 1'b0, fast = 1'b0;
    logic sw_neg, above_low, above_mid, above_high, above_top, gl_below, gl_above, gh_high;
    logic [4:0] pre_on, norm_on, pre_off, norm_off;
    logic pre_dump, hs_tie_on, hs_pre_arm, hs_norm_arm, hs_tie_off;
    logic ls_tie_on, ls_slow_on, ls_slow_off, ls_hold, mid_fast;

    edge_sequencer dut (.*);

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    // Behavioural power stage
    // Levels are normalised: gh and gl run from 0 to 1 (gh = 1 is the PMOS
    // off), and the node from the diode level (-0.15) to VIN (1).
    real gh = 1.0, gl = 1.0, node = -0.02;
    logic stuck_top = 1'b0, stuck_low = 1'b0, force_neg = 1'b0, mute_release = 1'b0;
    logic hold_gh_low = 1'b0;

    wire hs_drive = (|pre_on) | (|norm_on) | hs_tie_on;
    wire hs_discharge = ((|pre_off) & ~pre_dump) | (|norm_off) | hs_tie_off;
    wire ls_drive = ls_tie_on | ls_slow_on;

    always #(STEP) begin : stage
        real slope, low_level;
        bit miller;

        slope = (mid_fast === 1'b1) ? 1.0 / 3.0 : 1.0 / 6.0;
        low_level = (gl > 0.4) ? -0.02 : -0.15;
        miller = 1'b0;

        // High-side gate with its Miller plateau at 0.5
        if (hs_drive && !hs_discharge) begin
            if (gh > 0.5 || node >= 1.0 || gl > 0.4) gh = (gh > STEP) ? gh - STEP : 0.0;
            else begin
                miller = 1'b1;
                node = (node + slope * STEP < 1.0) ? node + slope * STEP : 1.0;
            end
        end else if (hs_discharge && !hs_drive) begin
            if (gh < 0.5 || node <= low_level + 0.001) gh = (gh + STEP < 1.0) ? gh + STEP : 1.0;
            else begin
                miller = 1'b1;
                node = (node - slope * STEP > low_level) ? node - slope * STEP : low_level;
            end
        end

        // Node with the high side off follows the low side or the body diode
        if (!miller && gh >= 0.5) begin
            if (node > -0.02) node = (node - slope * STEP > low_level) ? node - slope * STEP : low_level;
            else if (node > low_level) node = (node - 0.03 * STEP > low_level) ? node - 0.03 * STEP : low_level;
            else if (node < low_level) node = (node + 0.03 * STEP < low_level) ? node + 0.03 * STEP : low_level;
        end

        // Low-side gate
        if (ls_tie_on) gl = gl + STEP;
        else if (ls_slow_on) gl = gl + 0.1 * STEP;
        else if (ls_slow_off) gl = gl - ((gl > 0.6) ? STEP : 0.1 * STEP);
        else if (ls_hold) gl = gl - 0.5 * STEP;
        if (gl > 1.0) gl = 1.0;
        if (gl < 0.0) gl = 0.0;
    end

    // Comparators and detectors, 0.5 ns each. above_low is the lift-off
    // detector at 12% of VIN, above_high sits at 80% and above_top is the
    // triode detector, near 90% of the on level.
    assign #0.5 sw_neg     = ((node < -0.08) || force_neg) && !mute_release;
    assign #0.5 above_low  = (node > 0.12) && !stuck_low;
    assign #0.5 above_mid  = node > 0.5;
    assign #0.5 above_high = node > 0.8;
    assign #0.5 above_top  = (node > 0.9) && !stuck_top;
    assign #0.5 gl_below   = (gl < 0.17) && !mute_release;
    assign #0.5 gl_above   = gl > 0.8;
    assign #0.5 gh_high    = (gh > 0.9) && !hold_gh_low;

    // Failure and unknown-output bookkeeping
    int failures = 0;
    logic [38:0] unknown_seen = '0;
    logic checking = 1'b0;

    wire [38:0] all_outputs = {pre_on, norm_on, pre_off, norm_off, pre_dump, hs_tie_on,
                               hs_pre_arm, hs_norm_arm, hs_tie_off, ls_tie_on, ls_slow_on,
                               ls_slow_off, ls_hold, mid_fast};

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.2f ns: %s", $realtime, message);
    endtask

    always @(negedge clk or posedge clk)
        if (checking)
            for (int i = 0; i < 39; i++)
                if ($isunknown(all_outputs[i]) && !unknown_seen[i]) begin
                    unknown_seen[i] = 1'b1;
                    $display("UNKNOWN at %0.2f ns: output bit %0d", $realtime, i);
                end

    int engage_count = 0, tie_off_count = 0;
    always @(posedge ls_slow_on) engage_count++;
    always @(posedge hs_tie_off) tie_off_count++;

    // Codes of the current mode
    function automatic logic [4:0] pick(input logic mode, input logic [4:0] slow_code,
                                        input logic [4:0] fast_code);
        return (mode === 1'b1) ? fast_code : slow_code;
    endfunction

    // The codes are the DUT's own parameters, so that the bench follows the RTL.
    `define CODE(name) pick(mid_fast, dut.name``_SLOW, dut.name``_FAST)

    // Invariants, each counted once as it starts. The short wait skips
    // zero-width glitches while the one-hot phase changes.
    wire bad_overlap = ls_drive & hs_drive;
    wire bad_gh_fight = hs_tie_off & hs_drive;
    wire bad_cross = hs_drive & ((|pre_off) | (|norm_off));
    wire bad_engage = ls_drive & ~gh_high;
    wire bad_conduct = (gl > 0.4) && (gh < 0.5);
    wire bad_pre_code = (pre_on != 5'd0) && (pre_on != `CODE(PRE_CODE));
    wire bad_norm_code = (norm_on != 5'd0) && (norm_on != `CODE(NORM1))
                       && (norm_on != `CODE(LIFT)) && (norm_on != `CODE(NORM2))
                       && (norm_on != `CODE(NORM3));
    wire bad_preoff_code = (pre_off != 5'd0) && (pre_off != `CODE(PREOFF));
    wire bad_normoff_code = (norm_off != 5'd0) && (norm_off != `CODE(NORM4))
                          && (norm_off != `CODE(NORM5)) && (norm_off != `CODE(NORM6));

    always @(posedge bad_overlap) #0.01 if (checking && bad_overlap) fail("low-side drive with high-side on-drive");
    always @(posedge bad_gh_fight) #0.01 if (checking && bad_gh_fight) fail("hs_tie_off with high-side on-drive");
    always @(posedge bad_cross) #0.01 if (checking && bad_cross) fail("charge and discharge enables together");
    always @(posedge bad_engage) #0.01 if (checking && bad_engage) fail("low side driven without gh_high");
    always @(posedge bad_conduct) #0.01 if (checking && bad_conduct) fail("both switches conduct in the stage model");
    always @(posedge bad_pre_code) #0.01 if (checking && bad_pre_code) fail($sformatf("pre_on code %0d", pre_on));
    always @(posedge bad_norm_code) #0.01 if (checking && bad_norm_code) fail($sformatf("norm_on code %0d", norm_on));
    always @(posedge bad_preoff_code) #0.01 if (checking && bad_preoff_code) fail($sformatf("pre_off code %0d", pre_off));
    always @(posedge bad_normoff_code) #0.01 if (checking && bad_normoff_code) fail($sformatf("norm_off code %0d", norm_off));

    // Within an edge a later normal code may only drop bits of the one before,
    // because a segment drops out fast and turns on slewed. Sampled every step,
    // which also skips the zero-width glitches; a zero code ends the edge.
    always #(STEP) begin : code_order
        static logic [4:0] last_on = 5'd0, last_off = 5'd0;
        if (checking && last_on != 5'd0 && norm_on != 5'd0 && (norm_on & ~last_on) != 5'd0)
            fail($sformatf("norm_on added bits from %0d to %0d", last_on, norm_on));
        if (checking && last_off != 5'd0 && norm_off != 5'd0 && (norm_off & ~last_off) != 5'd0)
            fail($sformatf("norm_off added bits from %0d to %0d", last_off, norm_off));
        last_on = norm_on;
        last_off = norm_off;
    end

    // Waits on a condition with a deadline in ns
    `define WAIT_FOR(condition, limit, message) \
        begin \
            real deadline; \
            deadline = $realtime + (limit); \
            while (!(condition) && $realtime < deadline) #(STEP); \
            if (!(condition)) fail(message); \
        end

    `define EXPECT(condition, message) \
        if (!(condition)) fail(message);

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    task automatic pwm_to(input logic level);
        @(negedge clk);
        pwm = level;
    endtask

    // Rising edge from PWM high up to tie-up, with the fast drop-out checks
    task automatic rise(input logic mode, input bit top_stuck);
        real start;

        @(negedge clk);
        fast = mode;
        pwm = 1'b1;
        start = $realtime;

        `WAIT_FOR(ls_slow_off, 3 * CLK_PERIOD, "release not entered")
        `WAIT_FOR(pre_on != 5'd0, 30.0, "pre-charge never enabled")
        `EXPECT(gl_below || sw_neg, "pre-charge before the low side was reported off")
        `EXPECT(mid_fast === mode, "mid_fast does not follow FAST")
        `EXPECT(pre_on == `CODE(PRE_CODE), "wrong pre-charge code")
        `EXPECT(norm_on == (above_low ? `CODE(LIFT) : `CODE(NORM1)), "wrong phase 1 normal code")
        `EXPECT(!hs_tie_off && ls_hold && !ls_slow_off, "low side not held at charge start")

        // Leaving the diode level is not yet lift-off: NORM1 holds up to above_low
        `WAIT_FOR(!sw_neg, 20.0, "node never left the diode level")
        #0.2;
        `EXPECT(above_low || above_mid || norm_on == `CODE(NORM1), "normal code stepped before above_low")

        if (!stuck_low) begin
            `WAIT_FOR(above_low, 20.0, "node never lifted off")
            #0.2;
            `EXPECT(above_mid || norm_on == `CODE(LIFT), "normal code not stepped to LIFT at above_low")
            `EXPECT(above_mid || pre_on == `CODE(PRE_CODE), "pre-charge dropped before above_mid")
        end else begin
            `WAIT_FOR(node > 0.3, 20.0, "node never passed 0.3 with above_low stuck")
            `EXPECT(norm_on == `CODE(NORM1) && pre_on == `CODE(PRE_CODE),
                    "charge codes left NORM1 without above_low")
        end

        `WAIT_FOR(above_mid, 20.0, "node never passed mid")
        #0.2;
        `EXPECT(pre_on == 5'd0, "pre-charge not dropped at above_mid")
        `EXPECT(above_high || norm_on == `CODE(NORM2), "wrong phase 2 normal code")
        `EXPECT(above_top || !hs_tie_on, "tie-up before above_top")

        `WAIT_FOR(above_high, 20.0, "node never passed high")
        #0.2;
        `EXPECT(norm_on == `CODE(NORM3), "normal code not stepped to NORM3 at above_high")
        // NORM3 may equal NORM2, so the step is also read from the DUT's select
        `EXPECT(dut.charge_high, "NORM3 not selected at above_high")
        `EXPECT(pre_on == 5'd0, "pre-charge back on above mid")
        `EXPECT(above_top || !hs_tie_on, "tie-up at above_high, before above_top")

        if (!top_stuck) begin
            `WAIT_FOR(above_top, 20.0, "node never passed top")
            #0.2;
            `EXPECT(hs_tie_on, "tie-up not on at above_top")
            `EXPECT(norm_on == `CODE(NORM3), "wrong tie-up normal code")
        end

        `WAIT_FOR(hs_tie_on, start + 60.0 - $realtime, "no tie-up within 60 ns of PWM high")
        `WAIT_FOR(hs_pre_arm && hs_norm_arm, 4 * CLK_PERIOD, "discharge sources not armed")
    endtask

    // Falling edge from PWM low up to idle low
    task automatic fall(input real low_time);
        real start;

        @(negedge clk);
        pwm = 1'b0;
        start = $realtime;

        `WAIT_FOR(pre_off != 5'd0, 2 * CLK_PERIOD, "pre-discharge never enabled")
        `EXPECT(!hs_tie_on && pre_on == 5'd0 && norm_on == 5'd0, "charge left on in phase 4")
        `EXPECT(norm_off == `CODE(NORM4), "wrong phase 4 normal code")
        `EXPECT(pre_off == `CODE(PREOFF) && !pre_dump, "pre-discharge not on at PWM low")

        `WAIT_FOR(!above_high, 30.0, "node never fell through high")
        #0.2;
        `EXPECT(pre_dump, "pre-discharge not dumped at above_high low")
        `EXPECT(!above_mid || norm_off == `CODE(NORM5), "wrong phase 5 normal code")
        `EXPECT(!hs_tie_off, "tie-down before the diode level")

        `WAIT_FOR(!above_mid, 30.0, "node never fell through mid")
        #0.2;
        `EXPECT(pre_dump, "pre-discharge back on below mid")
        `EXPECT(norm_off == `CODE(NORM6), "normal code not stepped to NORM6 at above_mid low")
        `EXPECT(!hs_tie_off, "tie-down before the diode level")

        `WAIT_FOR(sw_neg, 30.0, "node never reached the diode level")
        #0.2;
        `EXPECT(hs_tie_off, "tie-down not on at sw_neg")

        `WAIT_FOR(ls_tie_on, start + low_time - 5.0 - $realtime, "idle low not reached")
        `EXPECT(gh_high, "idle low without gh_high")
        wait_until(start + low_time);
    endtask

    task automatic period(input logic mode, input real high_time, input real low_time);
        real start;

        start = $realtime;
        rise(mode, 1'b0);
        wait_until(start + high_time);
        fall(low_time);
    endtask

    initial begin : main
        real start;

        // Reset state
        #0.1;
        rst_n = 1'b0;
        #1.0;
        checking = 1'b1;
        #20.0;
        `EXPECT(hs_tie_off && ls_hold, "reset does not enter tie-down")
        `EXPECT(pre_on == 0 && norm_on == 0 && pre_off == 0 && norm_off == 0 && !pre_dump
                && !hs_tie_on && !hs_pre_arm && !hs_norm_arm && !ls_tie_on && !ls_slow_on
                && !ls_slow_off, "stray output in reset")
        @(negedge clk);
        rst_n = 1'b1;
        `WAIT_FOR(ls_tie_on, 100.0, "idle low not reached after reset")

        // Slow and fast periods
        $display("case: slow periods");
        period(1'b0, 100.0, 150.0);
        period(1'b0, 100.0, 150.0);

        $display("case: fast periods");
        period(1'b1, 100.0, 150.0);
        start = $realtime;
        rise(1'b1, 1'b0);
        fast = 1'b0;
        #20.0;
        `EXPECT(mid_fast, "FAST change took effect inside the period")
        wait_until(start + 100.0);
        fall(150.0);
        period(1'b0, 100.0, 150.0);

        // R5
        $display("case: above_top stuck low");
        stuck_top = 1'b1;
        start = $realtime;
        rise(1'b0, 1'b1);
        `EXPECT(!above_top, "above_top not held low")
        wait_until(start + 100.0);
        fall(150.0);
        stuck_top = 1'b0;

        // Lift-off detector stuck low: NORM1 holds up to above_mid, then NORM2
        $display("case: above_low stuck low");
        stuck_low = 1'b1;
        start = $realtime;
        rise(1'b0, 1'b0);
        `EXPECT(!above_low, "above_low not held low")
        wait_until(start + 100.0);
        fall(150.0);
        stuck_low = 1'b0;

        // R8, reset pulse in tie-up with PWM still high
        $display("case: reset pulse in tie-up");
        start = $realtime;
        rise(1'b0, 1'b0);
        #10.0;
        rst_n = 1'b0;
        #5.0;
        rst_n = 1'b1;
        `EXPECT(!ls_slow_on && !ls_tie_on, "low side driven right after reset")
        `WAIT_FOR(hs_tie_on, 80.0, "no new rising edge after reset")
        wait_until(start + 150.0);
        fall(150.0);

        // R8, PWM low and reset pulse together
        $display("case: reset pulse with PWM low");
        start = $realtime;
        rise(1'b0, 1'b0);
        wait_until(start + 100.0);
        pwm_to(1'b0);
        #1.0;
        rst_n = 1'b0;
        #5.0;
        rst_n = 1'b1;
        `WAIT_FOR(hs_tie_off, 1.0, "tie-down not on after reset")
        `WAIT_FOR(ls_tie_on, 120.0, "idle low not reached after reset")
        wait_until(start + 250.0);

        // Release with sw_neg already high
        $display("case: sw_neg high at release");
        force_neg = 1'b1;
        #30.0;
        @(negedge clk);
        pwm = 1'b1;
        start = $realtime;
        `WAIT_FOR(ls_slow_off, 3 * CLK_PERIOD, "release not entered")
        while (!gl_below && $realtime < start + 60.0) begin
            `EXPECT(pre_on == 5'd0 && hs_tie_off, "release ended on a stale sw_neg")
            #(STEP);
        end
        `WAIT_FOR(pre_on != 5'd0, 1.0, "release did not end on gl_below")
        // Lift-off comes from above_low alone, so a stuck sw_neg keeps NORM1 until then
        `EXPECT(norm_on == `CODE(NORM1), "phase 1 code not NORM1 with sw_neg high")
        `WAIT_FOR(above_low, 20.0, "node never lifted off with sw_neg high")
        #0.2;
        `EXPECT(norm_on == `CODE(LIFT), "no LIFT at above_low with sw_neg high")
        force_neg = 1'b0;
        `WAIT_FOR(hs_tie_on, start + 60.0 - $realtime, "no tie-up after a late release")
        wait_until(start + 100.0);
        fall(150.0);

        // Release timeout
        $display("case: release timeout");
        mute_release = 1'b1;
        @(negedge clk);
        pwm = 1'b1;
        start = $realtime;
        `WAIT_FOR(pre_on != 5'd0, 9 * CLK_PERIOD, "release did not time out")
        `EXPECT($realtime > start + 6 * CLK_PERIOD, "release left without a detector")
        mute_release = 1'b0;
        `WAIT_FOR(hs_tie_on, start + 80.0 - $realtime, "no tie-up after the release timeout")
        wait_until(start + 100.0);
        fall(150.0);

        // PWM high in tie-down waits for gh_high, then goes straight to release
        $display("case: PWM high in tie-down");
        start = $realtime;
        rise(1'b0, 1'b0);
        wait_until(start + 100.0);
        hold_gh_low = 1'b1;
        pwm_to(1'b0);
        `WAIT_FOR(hs_tie_off, 40.0, "tie-down not reached")
        #20.0;
        pwm_to(1'b1);
        #30.0;
        `EXPECT(hs_tie_off && !ls_slow_off && !ls_slow_on && pre_on == 5'd0,
                "tie-down left without gh_high")
        engage_count = 0;
        hold_gh_low = 1'b0;
        `WAIT_FOR(ls_slow_off || pre_on != 5'd0, 4 * CLK_PERIOD, "no release after gh_high")
        `EXPECT(engage_count == 0, "low side engaged on the way to release")
        `WAIT_FOR(hs_tie_on, 60.0, "no tie-up after tie-down")
        #40.0;
        fall(150.0);

        // PWM back high during the falling edge returns to phase 1
        $display("case: PWM high in phase 4");
        start = $realtime;
        rise(1'b0, 1'b0);
        wait_until(start + 100.0);
        tie_off_count = 0;
        pwm_to(1'b0);
        `WAIT_FOR(pre_off != 5'd0, 2 * CLK_PERIOD, "pre-discharge never enabled")
        pwm_to(1'b1);
        `WAIT_FOR(pre_off == 5'd0 && (norm_on != 5'd0 || hs_tie_on), 3 * CLK_PERIOD,
                  "charge not resumed after PWM high in phase 4")
        `WAIT_FOR(hs_tie_on, 40.0, "no tie-up after PWM high in phase 4")
        `EXPECT(tie_off_count == 0, "tie-down on the way back to phase 1")
        #40.0;
        fall(150.0);

        // Short PWM low of 35 ns and short PWM high of 8 ns
        $display("case: short pulses");
        start = $realtime;
        rise(1'b1, 1'b0);
        wait_until(start + 100.0);
        pwm_to(1'b0);
        #35.0;
        start = $realtime;
        rise(1'b1, 1'b0);
        wait_until(start + 100.0);
        fall(150.0);
        pwm_to(1'b1);
        #8.0;
        pwm_to(1'b0);
        `WAIT_FOR(ls_tie_on, 100.0, "idle low not reached after a short PWM high")
        #50.0;
        period(1'b0, 100.0, 150.0);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $finish;
    end

endmodule
