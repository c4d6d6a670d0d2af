// Logic bench: the reading after a move of the needed gain between two wake-ups

`timescale 1ns / 1ps

module move_tb;

    localparam realtime PERIOD = 10000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd = 1'b1;
    logic [1:0] sel = 2'd0;
    logic [1:0] settle = 2'd0;
    logic       cmp;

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
        .cmp    (cmp)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Scan of the move, in half steps, from eight places in the band around a kept value, both
    // ways, with the comparator offsets of the cold corners' mismatch samples. Each case gets
    // its own noise draws. A move of 1 to 2.6 half steps is where search noise can turn a real
    // change into a result just outside the band.
    localparam int  PLACES = 8;
    localparam int  MOVES = 33;
    localparam real FIRST_MOVE = 1.0;
    localparam real MOVE_STEP = 0.05;
    localparam int  SEEDS = 50;
    localparam int  WAKES_AFTER = 3;
    localparam real NOISE_MV = 1.2;
    real offsets [3] = '{-1.5, 0.0, 1.5};

    int  failures = 0;
    int  cases = 0;
    real worst_error = -1.0;
    string worst_where = "";

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic fail(input string what);
        failures++;
        if (failures <= 12) $display("FAIL: %s", what);
    endtask

    // one wake-up at settle 0 to a reading, and back to hold
    task automatic wake_once(output logic [6:0] reading);
        @(posedge clk);
        #1;
        pd = 1'b0;
        reading = 'x;
        for (int count = 0; count < 60 && ready !== 1'b1; count++) @(negedge clk);
        if (ready === 1'b1) reading = {code, half};
        cycles(2);
        pd = 1'b1;
        cycles(4);
    endtask

    function automatic real gain_error(input logic [6:0] reading, input real needed);
        real error;
        error = 100.0 * (model.gain(real'(reading) / 2.0) / model.gain(needed) - 1.0);
        return error < 0.0 ? -error : error;
    endfunction

    // Each case starts from reset with a noiseless first search that keeps the value base_half,
    // so the move starts with no run of results outside the band.
    task automatic scan(input int base_half);
        real        place;
        real        move;
        real        needed;
        real        error;
        logic [6:0] reading;
        real        case_worst;
        string      case_worst_where;

        case_worst = -1.0;
        foreach (offsets[offset])
            for (int spot = 0; spot < PLACES; spot++)
                for (int index = 0; index < MOVES; index++)
                    for (int direction = -1; direction <= 1; direction += 2)
                        for (int seed = 0; seed < SEEDS; seed++) begin
                            place = (2 * spot + 1 - PLACES) / real'(PLACES);
                            move = direction * (FIRST_MOVE + index * MOVE_STEP);

                            rst_n = 1'b0;
                            cycles(1);
                            rst_n = 1'b1;
                            cycles(2);
                            model.offset_mv = 0.0;
                            model.noise_mv = 0.0;
                            model.needed_code = (base_half + 0.5) / 2.0;
                            wake_once(reading);
                            if (reading !== 7'(base_half))
                                fail($sformatf("first search kept %0d, not %0d", reading, base_half));

                            needed = (base_half + place + move) / 2.0;
                            model.offset_mv = offsets[offset];
                            model.noise_mv = NOISE_MV;
                            model.needed_code = needed;
                            model.seed = 1 + seed + SEEDS * (index + MOVES * (spot + PLACES * (offset + 3 * base_half)));
                            for (int wake = 1; wake <= WAKES_AFTER; wake++) begin
                                wake_once(reading);
                                if (^reading === 1'bx) begin
                                    fail($sformatf("no reading after a move of %0.2f", move));
                                    continue;
                                end
                                error = gain_error(reading, needed);
                                if (error > case_worst) begin
                                    case_worst = error;
                                    case_worst_where = $sformatf(
                                        "kept %0d, move %0.2f half steps from %0.3f, offset %0.1f mV, wake-up %0d, reading %0d for needed %0.3f",
                                        base_half, move, place, offsets[offset], wake, reading, 2.0 * needed);
                                end
                            end
                            cases++;
                        end
        $display("moves from kept value %0d: largest error %0.3f %% (%0s)", base_half, case_worst,
                 case_worst_where);
        if (case_worst > worst_error) begin
            worst_error = case_worst;
            worst_where = case_worst_where;
        end
    endtask

    int base_half = 7;

    initial begin
        void'($value$plusargs("base_half=%d", base_half));
        settle = 2'd0;
        cycles(2);
        scan(base_half);
        $display("%0d moves", cases);
        $display("move_gain_error_pct = %0.3f", worst_error);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
