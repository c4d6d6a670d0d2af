// Directed checks of trim_sar against an ideal comparator: rounding of the search, switch
// order, ready, and the kept code. Prints "trim_sar_tb: N failures" last.

`timescale 1ns / 1ps

module trim_sar_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b1;
    logic [1:0] sel = 2'd0;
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
        cycles(30);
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
        cycles(30);
        sel = 2'd2;
        #1;
        if (ready) fail("ready still high after sel changed");
        cycles(12);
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

        $display("trim_sar_tb: %0d failures", failures);
        $finish;
    end

endmodule
