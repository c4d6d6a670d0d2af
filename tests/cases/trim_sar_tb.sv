// Directed testbench of trim_sar with an ideal or a scripted comparator, ends on "trim_sar_tb: N failures"

`timescale 1ns / 1ps

module trim_sar_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b1;
    logic [1:0] sel = 2'd0;
    logic [1:0] settle = 2'd0;
    logic       cmp = 1'b0;

    logic       ready;
    logic [5:0] code;
    logic [5:0] trim;
    logic       half;
    logic       en_core;
    logic       en_cmp;
    logic       strobe;
    logic [3:0] con;
    logic [3:0] park;
    logic       con_cal;
    logic       park_cal;
    logic       sink;

    trim_sar dut (.*);

    localparam realtime PERIOD = 10000;

    int  failures = 0;
    real ideal = 23.0;

    always #(PERIOD / 2) clk = ~clk;

    // Ideal readout, where out stays above vcal while the trial gain is below the ideal code,
    // or a scripted one that returns the bits of a search result from the MSB down.
    bit         scripted = 0;
    logic [6:0] script = '0;
    int         strobes = 0;
    int         searches = 0;
    realtime    en_cmp_rise = -1;

    always @(posedge strobe) begin
        strobes++;
        if (scripted) cmp <= (strobes <= 7) ? script[7 - strobes] : 1'b0;
        else          cmp <= (real'(trim) + 0.5 * half < ideal);

        // the first trial comes four cycles after the edge that takes up the release
        if (rst_n && strobes == 1 && $realtime - en_cmp_rise != 5.5 * PERIOD)
            fail($sformatf("first strobe %0.1f cycles after the release was taken up",
                           ($realtime - en_cmp_rise) / PERIOD));
    end

    always @(posedge en_cmp) begin
        strobes = 0;
        en_cmp_rise = $realtime;
    end

    // seven strobes complete a search, which ends with the sink on
    always @(negedge en_cmp) begin
        #1;
        if (rst_n && sink) begin
            searches++;
            if (strobes != 7) fail($sformatf("search completed after %0d strobes", strobes));
        end else if (rst_n && strobes > 7)
            fail($sformatf("%0d strobes in a cut search", strobes));
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f us: %s", $realtime / 1000.0, what);
    endtask

    // switch rules, checked on every change; ical may sit on both lines while the core sleeps
    always @(con or park or con_cal or park_cal or en_core) begin
        #1;
        if (rst_n) begin
            for (int site = 0; site < 4; site++)
                if (con[site] && park[site]) fail($sformatf("WE%0d on bus and park line", site + 1));
            if (con_cal && park_cal && en_core) fail("ical on bus and park line with the core awake");
            if (con[0] + con[1] + con[2] + con[3] + con_cal > 1)
                fail($sformatf("two sites on the buses (%b, %b)", con, con_cal));
        end
    end

    // a site off both the park line and the buses floats; half a cycle is allowed
    realtime float_start [5];
    initial foreach (float_start[site]) float_start[site] = -1;

    logic [4:0] on_bus;
    logic [4:0] parked;
    assign on_bus = {con_cal, con};
    assign parked = {park_cal, park};

    always @(on_bus or parked) begin
        for (int site = 0; site < 5; site++) begin
            if (!on_bus[site] && !parked[site] && float_start[site] < 0)
                float_start[site] = $realtime;
            if ((on_bus[site] || parked[site]) && float_start[site] >= 0) begin
                if ($realtime - float_start[site] > PERIOD / 2 + 1)
                    fail($sformatf("site %0d floated for %0.1f us", site + 1,
                                   ($realtime - float_start[site]) / 1000.0));
                float_start[site] = -1;
            end
        end
    end

    // from the search on, one site always holds the buses, so the WE loop never opens
    always @(on_bus) begin
        #1;
        if (rst_n && (dut.state == dut.SEARCH || dut.state == dut.SWITCH || dut.state == dut.READ)
            && on_bus == 5'b00000)
            fail("buses left without a site");
    end

    // settle: the sink runs from a cycle ahead of the make through half the settle,
    // one pulse a make
    int      expected_settle [4] = '{8, 96, 1024, 3072};
    realtime make_time = -1;
    realtime sink_start = -1;
    int      sink_pulses = 0;
    int      settles_checked = 0;

    always @(posedge sink) begin
        sink_start = $realtime;
        sink_pulses++;
        if (sink_pulses > 1) fail("second sink pulse before ready");
    end

    // the make and the sink's edges share clock edges, so look after both have moved
    always @(posedge con[0] or posedge con[1] or posedge con[2] or posedge con[3]) begin
        make_time = $realtime;
        #1;
        if (!sink || make_time - sink_start != PERIOD)
            fail("sink did not start a cycle ahead of the make");
    end

    always @(negedge sink) begin
        #1;
        if (rst_n && !pd && make_time >= 0
            && $realtime - 1 - make_time != (expected_settle[settle] / 2) * PERIOD)
            fail($sformatf("sink ran %0.1f cycles after the make at settle %0d",
                           ($realtime - 1 - make_time) / PERIOD, settle));
    end

    // an aborted wake may leave its sink pulse without a ready
    always @(negedge pd) sink_pulses = 0;

    always @(posedge ready) begin
        if (sink_pulses != 1) fail($sformatf("%0d sink pulses before ready", sink_pulses));
        sink_pulses = 0;
        if (make_time < 0) fail("ready without a make");
        else if ($realtime - make_time != expected_settle[settle] * PERIOD)
            fail($sformatf("ready %0.1f cycles after the make at settle %0d",
                           ($realtime - make_time) / PERIOD, settle));
        else settles_checked++;
    end

    always @(posedge clk) begin
        if (rst_n && ^{ready, code, trim, half, en_core, en_cmp, strobe, con, park, con_cal,
                       park_cal, sink} === 1'bx)
            fail("unknown output");
    end

    // wake and sleep of the core against the calibration site's switches
    realtime park_cal_fall = -1;
    realtime core_off = -1;
    int      wakes = 0;
    int      rejoins = 0;

    always @(negedge park_cal) park_cal_fall = $realtime;

    // the park mask is requested on the edge that raises en_cmp and opens half a cycle later
    always @(posedge en_core) begin
        #1;
        if (rst_n) begin
            wakes++;
            if ($realtime - 1 - en_cmp_rise != PERIOD || $realtime - 1 - park_cal_fall != PERIOD / 2)
                fail($sformatf("en_core rose %0.1f cycles after the park mask request",
                               ($realtime - 1 - en_cmp_rise) / PERIOD));
            if (!con_cal || park_cal || con != 4'b0000)
                fail("core woke without ical alone on the buses");
        end
    end

    always @(negedge en_core) begin
        core_off = $realtime;
        #1;
        if (rst_n && con_cal) fail("ical on the buses on the edge the core slept");
    end

    always @(posedge con_cal) begin
        #1;
        if (rst_n) begin
            rejoins++;
            if ($realtime - 1 - core_off != PERIOD || !park_cal || en_core)
                fail($sformatf("ical rejoined the buses %0.1f cycles after the core slept",
                               ($realtime - 1 - core_off) / PERIOD));
        end
    end

    // in hold, from a cycle after the core slept, ical sits on the buses and its park line
    always @(negedge clk) begin
        if (rst_n && dut.state == dut.HOLD && $realtime - core_off > PERIOD
            && (!park_cal || !con_cal || con != 4'b0000 || park != 4'b1111 || en_core))
            fail($sformatf("not parked in hold (con %b, park %b, con_cal %b, park_cal %b)",
                           con, park, con_cal, park_cal));
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // the reading runs at the kept value in half steps, within half a step of the ideal
    task automatic wake_and_check(input real gain_code);
        real reading;
        ideal = gain_code;
        pd = 1'b0;
        cycles(36);
        reading = code + 0.5 * half;
        if (!ready) fail($sformatf("no ready after wake (ideal %0.1f)", gain_code));
        if (reading - gain_code > 0.5 || gain_code - reading > 0.5)
            fail($sformatf("ideal %0.1f gave a reading at %0.1f", gain_code, reading));
        if (trim !== code) fail("trim is not the kept code while reading");
        pd = 1'b1;
        cycles(4);
    endtask

    // one wake with a scripted search result, then the kept value while reading
    task automatic scripted_wake(input logic [6:0] result, input logic [6:0] expected, input string rule);
        scripted = 1;
        script = result;
        pd = 1'b0;
        cycles(36);
        if (!ready) fail($sformatf("no ready after the scripted result %0d", result));
        if ({code, half} !== expected || trim !== code)
            fail($sformatf("%s: result %0d gave the kept value %0d, not %0d", rule, result,
                           {code, half}, expected));
        pd = 1'b1;
        cycles(4);
        scripted = 0;
    endtask

    logic [6:0] kept_before;

    initial begin
        // reset is taken up on the first clock edge
        #6000;
        if (!con_cal || !park_cal || en_core || code !== 6'd23 || half !== 1'b0)
            fail("reset state is not ical on the buses and its park line at code 23");
        #6000 rst_n = 1'b1;
        cycles(3);

        // hysteresis on the kept value, in half steps, from reset
        scripted_wake(7'd45, 7'd45, "no valid value");
        scripted_wake(7'd45, 7'd45, "result at the kept value");
        scripted_wake(7'd44, 7'd45, "result one below");
        scripted_wake(7'd47, 7'd47, "result above");
        scripted_wake(7'd44, 7'd45, "result two below");

        // a cut search keeps the value and its validity
        scripted = 1;
        script = 7'd10;
        pd = 1'b0;
        cycles(14);
        pd = 1'b1;
        cycles(6);
        scripted = 0;
        if ({code, half} !== 7'd45) fail($sformatf("cut search changed the kept value to %0d", {code, half}));
        scripted_wake(7'd44, 7'd45, "result one below after a cut search");

        // both ends of the range
        scripted_wake(7'd0, 7'd1, "result two below");
        scripted_wake(7'd0, 7'd1, "result one below at the bottom");
        scripted_wake(7'd127, 7'd127, "result above");
        scripted_wake(7'd125, 7'd126, "result two below at the top");

        // reset clears the value
        #(PERIOD / 3);
        rst_n = 1'b0;
        #(PERIOD);
        if (code !== 6'd23 || half !== 1'b0) fail("reset did not restore code 23");
        rst_n = 1'b1;
        cycles(3);
        scripted_wake(7'd45, 7'd45, "no valid value after reset");

        // search finds the largest code below the ideal, across every code
        for (int tenth = 5; tenth < 635; tenth += 7) begin
            wake_and_check(tenth / 10.0);
        end

        // ready falls with sel at once, and comes back on the new electrode
        wake_and_check(30.3);
        pd = 1'b0;
        cycles(36);
        sel = 2'd2;
        #1;
        if (ready) fail("ready still high after sel changed");
        cycles(14);
        if (!ready || con !== 4'b0100) fail("WE3 not read after sel change");

        // ready falls with pd at once; an aborted search keeps the old value
        pd = 1'b1;
        #1;
        if (ready) fail("ready still high after pd rose");
        cycles(4);
        kept_before = {code, half};
        ideal = 50.0;
        pd = 1'b0;
        cycles(10);
        pd = 1'b1;
        cycles(6);
        if ({code, half} !== kept_before)
            fail($sformatf("aborted search changed the kept value from %0d to %0d", kept_before,
                           {code, half}));

        // every settle setting, on a wake and on a sel change
        for (int setting = 1; setting < 4; setting++) begin
            settle = setting[1:0];
            cycles(3);
            pd = 1'b0;
            cycles(28 + expected_settle[setting]);
            if (!ready) fail($sformatf("no ready at settle %0d", setting));
            sel = sel + 2'd1;
            cycles(6 + expected_settle[setting]);
            if (!ready) fail($sformatf("no ready after sel change at settle %0d", setting));
            pd = 1'b1;
            cycles(4);
        end
        if (settles_checked < 95) fail($sformatf("only %0d settles checked", settles_checked));

        // pd at every phase of a wake, half a cycle apart; the switch checks run throughout
        settle = 2'd0;
        for (int offset = 1; offset < 94; offset++) begin
            cycles(2);
            #2000;
            pd = 1'b0;
            #(offset * PERIOD / 2);
            pd = 1'b1;
            cycles(8);
            if (!park_cal || !con_cal || con != 4'b0000 || en_core) fail("not parked after an aborted wake");
        end

        // a skewed change of settle never latches a setting that was not applied
        cycles(3);
        settle = 2'd1;
        pd = 1'b0;
        wait (dut.state == dut.SWITCH);
        @(negedge clk);
        #(PERIOD / 2 - 1000);
        settle[0] = 1'b0;
        #2000;
        settle[1] = 1'b1;
        cycles(3);
        if (dut.settle_end != 12'd96 && dut.settle_end != 12'd1024 && dut.settle_end != 12'd3072)
            fail($sformatf("skewed settle latched %0d cycles", dut.settle_end));
        pd = 1'b1;
        cycles(4);

        if (wakes < 200 || rejoins < 200 || searches < 150)
            fail($sformatf("only %0d wakes, %0d rejoins and %0d searches seen", wakes, rejoins, searches));
        $display("%0d wakes, %0d rejoins and %0d completed searches", wakes, rejoins, searches);
        $display("trim_sar_tb: %0d failures", failures);
        $finish;
    end

endmodule
