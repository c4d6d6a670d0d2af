// Directed testbench of trim_sar with an ideal or a scripted comparator, ends on "trim_sar_tb: N failures"

`timescale 1ns / 1ps

module trim_sar_tb;

    logic       clk = 1'b0;
    logic       rst_n;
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
    logic [6:0] result = '0;
    int         strobes = 0;
    int         searches = 0;
    realtime    en_cmp_rise = -1;
    realtime    strobe_rise = -1;
    realtime    half_rise = -1;
    realtime    clk_rise = -1;

    always @(posedge clk) clk_rise = $realtime;
    always @(posedge half) half_rise = $realtime;

    always @(posedge strobe) begin
        logic decision;
        strobes++;
        if (scripted) decision = (strobes <= 7) ? script[7 - strobes] : 1'b0;
        else          decision = real'(trim) + 0.5 * half < ideal;
        cmp <= decision;
        if (strobes <= 7) result[7 - strobes] = decision;

        // The first trial comes six cycles after en_core, which rises with en_cmp. The trim
        // bits take two cycles each and the half leg one, strobed 5 us after its trial.
        if (rst_n && strobes == 1 && $realtime - en_cmp_rise != 7.5 * PERIOD)
            fail($sformatf("first strobe %0.1f cycles after the release was taken up",
                           ($realtime - en_cmp_rise) / PERIOD));
        if (rst_n && strobes > 1 && strobes < 7 && $realtime - strobe_rise != 2 * PERIOD)
            fail($sformatf("strobe %0d came %0.1f cycles after the one before", strobes,
                           ($realtime - strobe_rise) / PERIOD));
        if (rst_n && strobes == 7 && ($realtime - strobe_rise != PERIOD || $realtime - half_rise != PERIOD / 2))
            fail($sformatf("half leg strobed %0.1f us after its trial and %0.1f cycles after the last trim bit",
                           ($realtime - half_rise) / 1000.0, ($realtime - strobe_rise) / PERIOD));
        if (rst_n && (half !== (strobes == 7)))
            fail($sformatf("strobe %0d with the half leg %b", strobes, half));
        strobe_rise = $realtime;
    end

    // the strobe falls on the rising edge that takes its decision up
    always @(negedge strobe) begin
        if (rst_n && ($realtime != clk_rise || $realtime - strobe_rise != PERIOD / 2))
            fail($sformatf("strobe fell %0.1f us after it rose", ($realtime - strobe_rise) / 1000.0));
    end

    // the core wakes with the comparator, and a release that meets ical's rejoin waits a cycle
    realtime rejoin_time = -1;
    int      late_wakes = 0;

    always @(posedge con_cal) rejoin_time = $realtime;

    always @(posedge en_cmp) begin
        strobes = 0;
        en_cmp_rise = $realtime;
        #1;
        if (rst_n && rejoin_time == en_cmp_rise) fail("en_cmp rose on the edge that ical rejoined the buses");
        if (rst_n && en_cmp_rise - rejoin_time == PERIOD) late_wakes++;
        if (rst_n && (!en_core || !con_cal || !park_cal || con != 4'b0000 || park != 4'b1111 || sink))
            fail("en_cmp rose outside hold or without en_core");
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
    // and until the falling edge after it wakes
    realtime core_on = -1;

    always @(con or park or con_cal or park_cal or en_core) begin
        #1;
        if (rst_n) begin
            for (int site = 0; site < 4; site++)
                if (con[site] && park[site]) fail($sformatf("WE%0d on bus and park line", site + 1));
            if (con_cal && park_cal && en_core && $realtime - core_on >= PERIOD / 2)
                fail("ical on bus and park line with the core awake");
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

    // ical leaves the buses only at the change-over or when the core goes to sleep
    always @(negedge con_cal) begin
        #1;
        if (rst_n && con == 4'b0000 && dut.state != dut.SLEEP)
            fail($sformatf("ical left the buses in state %s", dut.state.name()));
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
    realtime core_off = -1;
    int      wakes = 0;
    int      rejoins = 0;

    // en_core rises with en_cmp, and ical leaves its park line half a cycle later
    always @(posedge en_core) begin
        core_on = $realtime;
        #1;
        if (rst_n) begin
            wakes++;
            if ($realtime - 1 != en_cmp_rise)
                fail($sformatf("en_core rose %0.1f cycles after en_cmp", ($realtime - 1 - en_cmp_rise) / PERIOD));
            if (!con_cal || !park_cal || con != 4'b0000)
                fail("core woke without ical alone on the buses and its park line");
        end
        #(PERIOD / 2);
        if (rst_n && en_core && park_cal) fail("ical still parked half a cycle after the core woke");
    end

    always @(negedge park_cal) begin
        #1;
        if (rst_n && dut.state == dut.WAKE
            && ($realtime - 1 - core_on != PERIOD / 2 || !en_core || !con_cal || con != 4'b0000))
            fail($sformatf("ical left its park line %0.1f us after en_core rose",
                           ($realtime - 1 - core_on) / 1000.0));
    end

    always @(negedge en_core) begin
        core_off = $realtime;
        #1;
        if (rst_n && con_cal) fail("ical on the buses on the edge the core slept");
    end

    // reset takes ical off the buses, and the first edge after it puts it back
    realtime reset_release = -1;
    bit      rejoin_after_reset = 0;

    always @(negedge rst_n) rejoin_after_reset = 1;
    always @(posedge rst_n) reset_release = $realtime;

    always @(posedge con_cal) begin
        #1;
        if (rst_n && rejoin_after_reset) begin
            rejoin_after_reset = 0;
            if ($realtime - 1 != clk_rise || $realtime - 1 - reset_release > PERIOD || !park_cal || en_core)
                fail($sformatf("ical rejoined the buses %0.1f cycles after reset",
                               ($realtime - 1 - reset_release) / PERIOD));
        end else if (rst_n) begin
            rejoins++;
            if ($realtime - 1 - core_off != PERIOD || !park_cal || en_core)
                fail($sformatf("ical rejoined the buses %0.1f cycles after the core slept",
                               ($realtime - 1 - core_off) / PERIOD));
        end
    end

    // in hold, from a cycle after the core slept, ical sits on the buses and its park line
    always @(negedge clk) begin
        if (rst_n && dut.state == dut.HOLD && $realtime - core_off > PERIOD && !rejoin_after_reset
            && (!park_cal || !con_cal || con != 4'b0000 || park != 4'b1111 || en_core))
            fail($sformatf("not parked in hold (con %b, park %b, con_cal %b, park_cal %b)",
                           con, park, con_cal, park_cal));
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Each search ends on the largest half step below the ideal. Once CONFIRM_SEARCHES of them
    // agree, the reading runs at the kept value within half a step of the ideal.
    int confirm;

    task automatic wake_and_check(input real gain_code);
        real reading;
        int  best;
        ideal = gain_code;
        best = 0;
        for (int value = 0; value < 128; value++)
            if (value / 2.0 < gain_code) best = value;
        for (int wake = 0; wake < confirm; wake++) begin
            pd = 1'b0;
            cycles(36);
            if (!ready) fail($sformatf("no ready after wake (ideal %0.1f)", gain_code));
            if (result !== best[6:0])
                fail($sformatf("ideal %0.1f gave the search result %0d, not %0d", gain_code, result, best));
            if (wake == confirm - 1) begin
                reading = code + 0.5 * half;
                if (reading - gain_code > 0.5 || gain_code - reading > 0.5)
                    fail($sformatf("ideal %0.1f gave a reading at %0.1f", gain_code, reading));
            end
            if (trim !== code) fail("trim is not the kept code while reading");
            pd = 1'b1;
            cycles(4);
        end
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

    // the results before the last of a run, which leave the kept value where it is
    task automatic scripted_held(input logic [6:0] result, input logic [6:0] kept, input string rule);
        for (int wake = 0; wake < confirm - 1; wake++) scripted_wake(result, kept, rule);
    endtask

    task automatic cut_search(input logic [6:0] result);
        scripted = 1;
        script = result;
        pd = 1'b0;
        cycles(14);
        pd = 1'b1;
        cycles(6);
        scripted = 0;
    endtask

    logic [6:0] kept_before;
    realtime    release_time;
    realtime    moments [4];

    initial begin
        confirm = dut.CONFIRM_SEARCHES;

        // an asynchronous reset before the first clock edge
        #1 rst_n = 1'b0;
        #5999;
        if (con_cal !== 1'b0 || park_cal !== 1'b1 || en_core !== 1'b0 || code !== 6'd23 || half !== 1'b0)
            fail("reset state is not ical on its park line alone at code 23");
        #6000 rst_n = 1'b1;
        cycles(3);

        // band on the kept value, in half steps, from reset
        scripted_wake(7'd45, 7'd45, "no valid value");
        scripted_wake(7'd45, 7'd45, "result at the kept value");
        scripted_wake(7'd44, 7'd45, "result one below");

        // below the held range a result just outside moves the value at once
        scripted_wake(7'd46, 7'd46, "result one above under the held range");

        // from there up, a result just outside moves the value on the third in a row
        scripted_held(7'd47, 7'd46, "result one above, not yet confirmed");
        scripted_wake(7'd47, 7'd47, "last result one above");
        scripted_held(7'd45, 7'd47, "result two below, not yet confirmed");
        scripted_wake(7'd45, 7'd46, "last result two below");
        scripted_held(7'd44, 7'd46, "result two below the lowest held value, not yet confirmed");
        scripted_wake(7'd44, 7'd45, "last result two below the lowest held value");
        scripted_wake(7'd43, 7'd44, "result two below under the held range");
        scripted_wake(7'd45, 7'd45, "result one above under the held range");

        // one further out moves it at once
        scripted_wake(7'd47, 7'd47, "result two above");
        scripted_wake(7'd44, 7'd45, "result three below");
        scripted_wake(7'd80, 7'd80, "result far above");
        scripted_wake(7'd60, 7'd61, "result far below");

        // a result in the band clears the run
        scripted_held(7'd62, 7'd61, "result one above, not yet confirmed");
        scripted_wake(7'd60, 7'd61, "result one below");
        scripted_held(7'd62, 7'd61, "result one above after a result in the band");
        scripted_wake(7'd62, 7'd62, "last result one above after a result in the band");

        // a result on the other side clears the run and does not count itself
        scripted_held(7'd63, 7'd62, "result one above, not yet confirmed");
        for (int wake = 0; wake < confirm; wake++)
            scripted_wake(7'd60, 7'd62, "result two below after a run above");
        scripted_wake(7'd60, 7'd61, "last result two below after a run above");

        // a move at once clears the run on either side
        scripted_held(7'd62, 7'd61, "result one above, not yet confirmed");
        scripted_wake(7'd58, 7'd59, "result three below during a run above");
        scripted_held(7'd60, 7'd59, "result one above after a move");
        scripted_wake(7'd60, 7'd60, "last result one above after a move");
        scripted_held(7'd61, 7'd60, "result one above, not yet confirmed");
        scripted_wake(7'd63, 7'd63, "result three above during a run above");
        scripted_held(7'd64, 7'd63, "result one above after a move");
        scripted_wake(7'd64, 7'd64, "last result one above after a move");

        // a cut search keeps the value, its validity and the run
        scripted_held(7'd62, 7'd64, "result two below, not yet confirmed");
        cut_search(7'd10);
        if ({code, half} !== 7'd64) fail($sformatf("cut search changed the kept value to %0d", {code, half}));
        scripted_wake(7'd62, 7'd63, "last result two below after a cut search");

        // both ends of the range
        scripted_wake(7'd0, 7'd1, "result at the bottom");
        scripted_wake(7'd0, 7'd1, "result one below at the bottom");
        scripted_wake(7'd2, 7'd2, "result one above at the bottom");
        scripted_wake(7'd0, 7'd1, "result two below at the bottom");
        scripted_wake(7'd127, 7'd127, "result at the top");
        scripted_wake(7'd126, 7'd127, "result one below at the top");
        scripted_held(7'd125, 7'd127, "result two below at the top, not yet confirmed");
        scripted_wake(7'd125, 7'd126, "last result two below at the top");
        scripted_held(7'd127, 7'd126, "result one above at the top, not yet confirmed");
        scripted_wake(7'd127, 7'd127, "last result one above at the top");
        scripted_wake(7'd1, 7'd2, "result far below from the top");

        // reset clears the value, so the first search sets it at once
        scripted_wake(7'd50, 7'd50, "result far above from the bottom");
        scripted_held(7'd51, 7'd50, "result one above, not yet confirmed");
        #(PERIOD / 3);
        rst_n = 1'b0;
        #(PERIOD);
        if (code !== 6'd23 || half !== 1'b0) fail("reset did not restore code 23");
        if (con_cal || !park_cal || en_core) fail("reset did not take ical off the buses onto its park line");
        rst_n = 1'b1;
        cycles(3);
        scripted_wake(7'd100, 7'd100, "no valid value after reset");
        scripted_held(7'd98, 7'd100, "result two below after reset, not yet confirmed");
        scripted_wake(7'd98, 7'd99, "last result two below after reset");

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

        // times from a release 0.1 us after a rising edge, at settle setting 0
        settle = 2'd0;
        cycles(3);
        #100;
        release_time = $realtime;
        pd = 1'b0;
        fork
            begin wait (en_cmp); moments[0] = $realtime - release_time; end
            begin wait (strobe); moments[1] = $realtime - release_time; end
            begin wait (con != 4'b0000); moments[2] = $realtime - release_time; end
            begin wait (ready); moments[3] = $realtime - release_time; end
        join
        $display("from a release 0.1 us after a rising edge: en_cmp %0.2f, first strobe %0.2f, change-over %0.2f, ready %0.2f cycles",
                 moments[0] / PERIOD, moments[1] / PERIOD, moments[2] / PERIOD, moments[3] / PERIOD);
        if (moments[0] != 19900 || moments[1] != 94900 || moments[2] != 219900 || moments[3] != 299900)
            fail("release times are not 1.99, 9.49, 21.99 and 29.99 cycles");
        pd = 1'b1;
        cycles(4);

        // at most 300 us from the release to ready at settle 0, just after a rising edge and
        // just before one
        for (int late = 0; late < 2; late++) begin
            cycles(3);
            #(late ? PERIOD - 1 : 1);
            release_time = $realtime;
            pd = 1'b0;
            wait (ready);
            $display("release 1 ns %0s a rising edge: ready after %0.3f us", late ? "before" : "after",
                     ($realtime - release_time) / 1000.0);
            if ($realtime - release_time > 300000)
                fail($sformatf("ready %0.3f us after the release", ($realtime - release_time) / 1000.0));
            pd = 1'b1;
            cycles(4);
        end

        // pd at every phase of a wake, half a cycle apart; the switch checks run throughout
        for (int offset = 1; offset < 94; offset++) begin
            cycles(2);
            #2000;
            pd = 1'b0;
            #(offset * PERIOD / 2);
            pd = 1'b1;
            cycles(8);
            if (!park_cal || !con_cal || con != 4'b0000 || en_core) fail("not parked after an aborted wake");
        end

        // a release while the core goes to sleep waits for ical to rejoin the buses
        for (int width = 1; width < 6; width++) begin
            cycles(2);
            #1000;
            pd = 1'b0;
            cycles(16);
            #1000;
            pd = 1'b1;
            #(width * PERIOD / 2);
            pd = 1'b0;
            cycles(40);
            if (!ready) fail($sformatf("no ready after a %0.1f us pd pulse in the search", width * PERIOD / 2000.0));
            pd = 1'b1;
            cycles(6);
        end
        if (late_wakes < 4) fail($sformatf("only %0d wakes waited for ical to rejoin", late_wakes));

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
