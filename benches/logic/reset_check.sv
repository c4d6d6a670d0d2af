// Reset test of trim_sar: unknown inputs through reset, then no unknown output

`timescale 1ns / 1ps

module reset_check;

    localparam realtime PERIOD = 10000.0;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       pd = 1'bx;
    logic [1:0] sel = 2'bxx;
    logic [1:0] settle = 2'bxx;
    logic       cmp;
    logic       model_cmp;
    bit         inputs_known = 0;
    bit         clock_on = 0;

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

    readout_model model (
        .trim   (trim),
        .half   (half),
        .en_cmp (en_cmp),
        .strobe (strobe),
        .cmp    (model_cmp)
    );

    assign cmp = inputs_known ? model_cmp : 1'bx;

    always begin
        wait (clock_on);
        #(PERIOD / 2) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // every output bit, with its name for the report
    localparam int BITS = 28;
    logic [BITS-1:0] outputs;
    logic [BITS-1:0] flagged = '0;
    bit              sampling = 0;
    int              samples = 0;
    string           names [BITS];

    assign outputs = {ready, code, trim, half, en_core, en_cmp, strobe, con, park, con_cal, park_cal, sink};

    initial begin
        names[27] = "ready";
        for (int index = 0; index < 6; index++) begin
            names[21 + index] = $sformatf("code[%0d]", index);
            names[15 + index] = $sformatf("trim[%0d]", index);
        end
        names[14] = "half";
        names[13] = "en_core";
        names[12] = "en_cmp";
        names[11] = "strobe";
        for (int index = 0; index < 4; index++) begin
            names[7 + index] = $sformatf("con[%0d]", index);
            names[3 + index] = $sformatf("park[%0d]", index);
        end
        names[2] = "con_cal";
        names[1] = "park_cal";
        names[0] = "sink";
    end

    // a run that misses its reset point prints no figure, so it is void
    task automatic give_up(input string what);
        $display("error: %s", what);
        $finish;
    endtask

    // In reset every switch control must sit where the d_cosim bridge puts an unknown one
    // (park lines high, the rest low), so the analog side sees no step when the logic wakes.
    task automatic sample();
        samples++;
        for (int index = 0; index < BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !flagged[index]) begin
                flagged[index] = 1'b1;
                $display("unknown %s (%b) at %0.3f us", names[index], outputs[index], $realtime / 1000.0);
            end
        if (rst_n === 1'b0 && {ready, en_core, en_cmp, strobe, con, con_cal, sink, park, park_cal}
                              !== {8'b0000_0000, 2'b00, 4'b1111, 1'b1})
            give_up($sformatf("reset state con %b, con_cal %b, park %b, park_cal %b, en_core %b, sink %b",
                              con, con_cal, park, park_cal, en_core, sink));
    endtask

    // on every change and four times a cycle, once reset has been asserted
    always @(outputs) begin
        #0.001;
        if (sampling) sample();
    end

    always begin
        #(PERIOD / 4);
        if (sampling) sample();
    end

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic unknown_inputs();
        inputs_known = 0;
        pd = 1'bx;
        sel = 2'bxx;
        settle = 2'bxx;
    endtask

    task automatic known_inputs(input logic [1:0] site);
        pd = 1'b1;
        sel = site;
        settle = 2'd0;
        inputs_known = 1;
    endtask

    task automatic read_once(input int limit);
        pd = 1'b0;
        for (int count = 0; count < limit && ready !== 1'b1; count++) @(negedge clk);
        if (ready !== 1'b1) $display("note: no ready within %0d cycles", limit);
        cycles(3);
        #(PERIOD / 3);
        pd = 1'b1;
        cycles(6);
    endtask

    task automatic reset_again(input logic [1:0] site);
        unknown_inputs();
        rst_n = 1'b0;
        cycles(4);
        #(PERIOD / 4);
        known_inputs(site);
        #(PERIOD / 4);
        rst_n = 1'b1;
        cycles(3);
        read_once(60);
    endtask

    initial begin
        model.needed_code = 40.3;

        // reset with unknown inputs and no clock, then with a running one
        #3000 rst_n = 1'b0;
        sampling = 1;
        #2000 clk = 1'b0;
        clock_on = 1;
        cycles(5);

        // release mid-cycle with defined inputs
        #(PERIOD / 4);
        known_inputs(2'd2);
        #(PERIOD / 4);
        rst_n = 1'b1;
        cycles(3);
        read_once(60);

        // reset again in the middle of a search, inputs unknown again
        model.needed_code = 9.7;
        pd = 1'b0;
        cycles(12);
        #(PERIOD / 3);
        reset_again(2'd1);

        // and while a strobe is high, while the park mask holds ical's park switch open, and
        // in a reading
        pd = 1'b0;
        for (int count = 0; count < 200 && strobe !== 1'b1; count++) #(PERIOD / 10);
        if (strobe !== 1'b1) give_up("no strobe within 20 cycles of a release");
        #(PERIOD / 10);
        reset_again(2'd3);
        pd = 1'b0;
        for (int count = 0; count < 10 && en_core !== 1'b1; count++) @(posedge clk);
        if (en_core !== 1'b1) give_up("no en_core within 10 cycles of a release");
        #(PERIOD / 2 + PERIOD / 10);
        reset_again(2'd0);
        pd = 1'b0;
        for (int count = 0; count < 60 && ready !== 1'b1; count++) @(negedge clk);
        if (ready !== 1'b1) give_up("no ready within 60 cycles of a release");
        cycles(2);
        #(PERIOD / 3);
        reset_again(2'd2);

        $display("%0d samples after reset", samples);
        $display("unknown_outputs = %0d", $countones(flagged));
        $finish;
    end

endmodule
