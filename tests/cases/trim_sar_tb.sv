// Directed checks of trim_sar against an ideal comparator: rounding of the search, switch
// order and float time, settle cycles, ready, and the kept code. Prints
// "trim_sar_tb: N failures" last.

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

    int  failures = 0;
    real ideal = 23.0;

    always #5000 clk = ~clk;

    // ideal readout: out stays above vcal while the trial gain is below the ideal code
    always @(posedge strobe) cmp <= (real'(trim) + 0.5 * half < ideal);

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f us: %s", $realtime / 1000.0, what);
    endtask

    // switch rules, checked on every change
    always @(con or park or con_cal or park_cal) begin
        #1;
        if (rst_n) begin
            for (int site = 0; site < 4; site++)
                if (con[site] && park[site]) fail($sformatf("WE%0d on bus and park line", site + 1));
            if (con_cal && park_cal) fail("ical on bus and park line");
            if (con[0] + con[1] + con[2] + con[3] + con_cal > 1)
                fail($sformatf("two sites on the buses (%b, %b)", con, con_cal));
        end
    end

    // a site off both the park line and the buses floats; half a cycle is allowed
    localparam realtime PERIOD = 10000;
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
        if (rst_n && pd && state_settled() && (!park_cal || con_cal || con != 4'b0000))
            fail("a site is not parked in hold");
        if (rst_n && ^{ready, code, trim, half, en_core, en_cmp, strobe, con, park, con_cal,
                       park_cal, sink} === 1'bx)
            fail("unknown output");
    end

    function automatic bit state_settled();
        return dut.state == dut.HOLD;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // the reading runs at code + 1/2, which must lie within half a step of the ideal
    task automatic wake_and_check(input real gain_code);
        ideal = gain_code;
        pd = 1'b0;
        cycles(34);
        if (!ready) fail($sformatf("no ready after wake (ideal %0.1f)", gain_code));
        if (code + 0.5 - gain_code > 0.5 || gain_code - (code + 0.5) > 0.5)
            fail($sformatf("ideal %0.1f gave code %0d", gain_code, code));
        if (!half) fail("half leg off while reading");
        pd = 1'b1;
        cycles(4);
    endtask

    initial begin
        #12000 rst_n = 1'b1;
        cycles(3);

        // search finds the largest code below the ideal, across every code
        for (int tenth = 5; tenth < 635; tenth += 7) begin
            wake_and_check(tenth / 10.0);
        end

        // ready falls with sel at once, and comes back on the new electrode
        wake_and_check(30.3);
        pd = 1'b0;
        cycles(34);
        sel = 2'd2;
        #1;
        if (ready) fail("ready still high after sel changed");
        cycles(14);
        if (!ready || con !== 4'b0100) fail("WE3 not read after sel change");

        // ready falls with pd at once; an aborted search keeps the old code
        pd = 1'b1;
        #1;
        if (ready) fail("ready still high after pd rose");
        cycles(4);
        ideal = 50.0;
        pd = 1'b0;
        cycles(10);
        pd = 1'b1;
        cycles(6);
        if (code !== 6'd30) fail($sformatf("aborted search changed the code to %0d", code));

        // every settle setting, on a wake and on a sel change
        for (int setting = 1; setting < 4; setting++) begin
            settle = setting[1:0];
            cycles(3);
            pd = 1'b0;
            cycles(26 + expected_settle[setting]);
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
        for (int offset = 1; offset < 90; offset++) begin
            cycles(2);
            #2000;
            pd = 1'b0;
            #(offset * PERIOD / 2);
            pd = 1'b1;
            cycles(8);
            if (!park_cal || con != 4'b0000 || con_cal) fail("not parked after an aborted wake");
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

        $display("trim_sar_tb: %0d failures", failures);
        $finish;
    end

endmodule
