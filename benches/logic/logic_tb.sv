// Self-checking bench of trim_sar around the behavioural readout

`timescale 1ns / 1ps

module logic_tb;

    localparam realtime PERIOD = 10000.0;
    localparam realtime HALF_PERIOD = PERIOD / 2;
    localparam int      SHOWN_FAILURES = 12;

    // cycles from a release just after an edge to the change-over, and from the edge that
    // takes the release up to the first strobe
    localparam int      MAKE_CYCLES = 22;
    localparam real     FIRST_STROBE_CYCLES = 7.5;

    logic       clk = 1'b0;
    logic       rst_n;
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

    always #(HALF_PERIOD) clk = ~clk;

    int settle_table [4] = '{8, 96, 1024, 3072};

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    function automatic logic [3:0] onehot(input logic [1:0] index);
        return 4'b0001 << index;
    endfunction

    // The kept value in half steps, with the band and the confirmation of the sequencer. A
    // search two half steps or more outside the band moves the value at once, and so does one
    // just outside below HOLD_FROM. From there up, one just outside counts, and the last of a
    // run of CONFIRM_SEARCHES on one side moves the value. A search in the band or on the other
    // side clears the run.
    logic [6:0] expected_kept;
    bit         kept_valid = 0;
    int         run_length = 0;
    bit         run_up = 0;
    int         moves_held = 0;
    int         moves_checked = 0;

    task automatic take_result(input logic [6:0] result);
        bit up;
        bit down;
        up = result > expected_kept;
        down = int'(result) + 1 < int'(expected_kept);
        if (!kept_valid) begin
            expected_kept = result;
            run_length = 0;
        end else if (int'(result) > int'(expected_kept) + 1 || int'(result) + 2 < int'(expected_kept)) begin
            expected_kept = up ? result : result + 7'd1;
            run_length = 0;
        end else if ((up || down) && (run_length == 0 || run_up == up)) begin
            run_length++;
            run_up = up;
            if (run_length == dut.CONFIRM_SEARCHES || expected_kept < dut.HOLD_FROM) begin
                expected_kept = up ? result : result + 7'd1;
                run_length = 0;
            end else
                moves_held++;
        end else
            run_length = 0;
        kept_valid = 1;
    endtask

    always @(negedge rst_n) begin
        expected_kept = {dut.RESET_CODE, 1'b0};
        kept_valid = 0;
        run_length = 0;
    end

    function automatic string site_name(input int site);
        if (site == 4) return "ical";
        return $sformatf("WE%0d", site + 1);
    endfunction

    // edge and input history
    realtime    last_rise = -1;
    realtime    last_pd_fall = -1.0e12;
    realtime    sel_since = 0;
    realtime    sel_held_until [4] = '{-1.0e12, -1.0e12, -1.0e12, -1.0e12};
    logic [1:0] sel_value = 2'd0;

    always @(posedge clk) last_rise = $realtime;

    // last rising edge that took pd up
    realtime    last_pd_taken = -1;
    always @(posedge clk) if (pd === 1'b1) last_pd_taken = $realtime;
    always @(negedge pd) last_pd_fall = $realtime;

    // a sel value counts as applied once it has been held for a whole cycle
    always @(sel) begin
        if ($realtime - sel_since >= PERIOD) sel_held_until[sel_value] = $realtime;
        sel_value = sel;
        sel_since = $realtime;
    end

    function automatic bit sel_applied(input logic [1:0] site);
        if (sel == site && $realtime - sel_since >= PERIOD) return 1;
        return $realtime - sel_held_until[site] <= 8 * PERIOD;
    endfunction

    // the logic takes up a pd pulse at most three edges after it ends
    function automatic bit pd_recent();
        return pd || $realtime - last_pd_fall <= 4 * PERIOD;
    endfunction

    // switch, sink and ready bookkeeping
    bit         checking = 0;
    logic [4:0] on_bus;
    logic [4:0] parked;
    logic [4:0] on_bus_before = 5'b00000;
    logic [4:0] parked_before = 5'b11111;
    logic       sink_before = 1'b0;
    logic       ready_before = 1'b0;
    bit         core_before = 0;
    realtime    float_start [5] = '{-1, -1, -1, -1, -1};
    realtime    event_time;
    logic [4:0] made;
    realtime    last_we_make = -1;
    realtime    last_wake = -1;
    realtime    last_en_cmp_rise_seen = -1;
    realtime    ical_joined = -1;
    realtime    reset_release = -1;
    bit         rejoin_after_reset = 0;
    logic [25:0] others_before = '0;
    logic [25:0] others;
    realtime    last_sleep = -1;
    realtime    last_en_cmp_rise = -1;
    realtime    sink_rise = -1;
    realtime    last_ready_rise = -1;
    realtime    expected;
    bit         sink_pending = 0;
    bit         loop_closed = 0;
    int         make_setting = 0;
    logic [1:0] last_site = 2'd0;
    int         settles_checked [4] = '{0, 0, 0, 0};
    int         sink_ends_checked [4] = '{0, 0, 0, 0};

    assign on_bus = {con_cal, con};
    assign parked = {park_cal, park};
    assign others = {ready, code, trim, half, strobe, con, park, con_cal, park_cal, sink};

    task automatic check_float(input int site, input realtime start);
        #(HALF_PERIOD + 0.002);
        if (float_start[site] == start)
            fail($sformatf("%s off the buses and the park line for over half a cycle", site_name(site)));
    endtask

    task automatic check_reading();
        if (half !== expected_kept[0])
            fail($sformatf("half leg %b while ready, kept value %0d", half, expected_kept));
        if (trim !== code) fail($sformatf("trim %0d is not the kept code %0d while ready", trim, code));
        if (park !== ~onehot(sel) || park_cal !== 1'b1)
            fail($sformatf("park lines %b, park_cal %b while WE%0d is read", park, park_cal, sel + 1));
        if (en_core !== 1'b1 || en_cmp !== 1'b0 || sink !== 1'b0 || strobe !== 1'b0)
            fail($sformatf("en_core %b, en_cmp %b, sink %b, strobe %b while ready",
                           en_core, en_cmp, sink, strobe));
    endtask

    // every output rule, just after each change
    always @(on_bus or parked or ready or pd or sel or sink or en_core or en_cmp or half or code
             or trim or strobe) begin
        event_time = $realtime;
        #0.001;
        if (checking) begin
            made = on_bus & ~on_bus_before;

            if (^{ready, code, trim, half, en_core, en_cmp, strobe, con, park, con_cal, park_cal, sink} === 1'bx)
                fail($sformatf("unknown output (con %b, park %b, code %b)", on_bus, parked, code));

            if (rst_n && en_core === 1'b1 && !core_before) last_wake = event_time;

            // Break before make. In hold ical alone may sit on both lines, so the sleeping core's
            // buses take the park potential, and it stays there until the falling edge after
            // the core wakes.
            for (int site = 0; site < 5; site++)
                if (on_bus[site] && parked[site]
                    && !(site == 4 && (en_core === 1'b0 || event_time - last_wake < HALF_PERIOD)))
                    fail($sformatf("%s on the buses and the park line together", site_name(site)));

            // the edge that takes up the release raises en_cmp and en_core and moves nothing else
            if (rst_n && en_cmp === 1'b1 && event_time == last_en_cmp_rise) begin
                if (others !== others_before)
                    fail($sformatf("more than en_cmp and en_core moved on the edge that took up the release (%b to %b)",
                                   others_before, others));
                if (en_core !== 1'b1 || on_bus !== 5'b10000 || parked !== 5'b11111 || sink !== 1'b0)
                    fail($sformatf("comparator woke outside hold or alone (en_core %b, con %b, con_cal %b, park %b, park_cal %b)",
                                   en_core, con, con_cal, park, park_cal));
                last_en_cmp_rise_seen = event_time;
            end

            // ical stays on the buses from hold to the change-over, unless pd was taken up
            if (rst_n && !on_bus[4] && on_bus_before[4] && made[3:0] == 4'b0000 && !pd_recent())
                fail("ical left the buses before the change-over");
            if (on_bus[0] + on_bus[1] + on_bus[2] + on_bus[3] + on_bus[4] > 1)
                fail($sformatf("more than one site on the buses (con %b, con_cal %b)", con, con_cal));

            // each move floats the site for exactly half a cycle
            for (int site = 0; site < 5; site++) begin
                if (on_bus[site] || parked[site]) begin
                    if (rst_n && ((on_bus[site] && !on_bus_before[site] && parked_before[site]
                                   && !(site == 4 && parked[site]))
                                  || (parked[site] && !parked_before[site] && on_bus_before[site])))
                        fail($sformatf("%s moved between the park line and the buses at once", site_name(site)));
                    else if (rst_n && float_start[site] >= 0
                             && event_time - float_start[site] < HALF_PERIOD - 0.002)
                        fail($sformatf("%s moved after only %0.2f us off both lines", site_name(site),
                                       (event_time - float_start[site]) / 1000.0));
                    float_start[site] = -1;
                end else if (float_start[site] < 0) begin
                    float_start[site] = event_time;
                    fork
                        check_float(site, event_time);
                    join_none
                end
            end

            // the WE loop stays closed from the wake until pd is taken up
            if (!en_core) loop_closed = 0;
            if (loop_closed && on_bus == 5'b00000 && !pd_recent())
                fail("buses left without a site while the core is awake");

            // The core wakes with the comparator, with ical alone on the buses for a cycle
            // already and still on its park line, which opens on the next falling edge.
            if (rst_n && en_core === 1'b1 && !core_before) begin
                if (event_time != last_rise) fail("en_core rose off a rising edge");
                if (on_bus !== 5'b10000 || park_cal !== 1'b1)
                    fail($sformatf("core woke without ical alone on the buses and its park line (con %b, con_cal %b, park_cal %b)",
                                   con, con_cal, park_cal));
                else if (event_time - ical_joined < PERIOD)
                    fail($sformatf("core woke %0.1f cycles after ical joined the buses",
                                   (event_time - ical_joined) / PERIOD));
                if (event_time != last_en_cmp_rise || last_en_cmp_rise_seen != last_en_cmp_rise)
                    fail($sformatf("en_core rose %0.1f cycles after en_cmp, not with it",
                                   (event_time - last_en_cmp_rise) / PERIOD));
                loop_closed = 1;
                fork
                    check_park_open(event_time);
                join_none
            end
            if (rst_n && !parked[4] && parked_before[4] && en_core === 1'b1) begin
                if (event_time - last_wake != HALF_PERIOD)
                    fail($sformatf("ical left its park line %0.2f cycles after en_core rose, not half a cycle",
                                   (event_time - last_wake) / PERIOD));
                if (on_bus !== 5'b10000)
                    fail($sformatf("ical left its park line off the buses (con %b, con_cal %b)", con, con_cal));
            end
            if (rst_n && en_core === 1'b0 && core_before) begin
                if (con_cal !== 1'b0) fail("ical on the buses when the core went to sleep");
                last_sleep = event_time;
                fork
                    check_rejoin(event_time);
                join_none
            end

            // makes; reset takes ical off the buses, and the first edge after it puts it back
            if (made[4]) ical_joined = event_time;
            if (rst_n && made[4]) begin
                if (event_time != last_rise) fail("ical made off a rising edge");
                if (sink) fail("sink on when ical joined the buses");
                if (rejoin_after_reset) begin
                    if (en_core !== 1'b0 || park_cal !== 1'b1 || event_time - reset_release > PERIOD)
                        fail($sformatf("ical joined the buses %0.1f cycles after reset (en_core %b, park_cal %b)",
                                       (event_time - reset_release) / PERIOD, en_core, park_cal));
                    rejoin_after_reset = 0;
                end else if (en_core !== 1'b0 || park_cal !== 1'b1 || event_time - last_sleep != PERIOD)
                    fail($sformatf("ical joined the buses %0.1f cycles after the core slept (en_core %b, park_cal %b)",
                                   (event_time - last_sleep) / PERIOD, en_core, park_cal));
            end
            for (int site = 0; site < 4; site++) begin
                if (rst_n && made[site]) begin
                    if (event_time != last_rise)
                        fail($sformatf("WE%0d made off a rising edge", site + 1));
                    if (!sink || !sink_pending || event_time - sink_rise != PERIOD)
                        fail($sformatf("WE%0d made without the sink starting one cycle ahead", site + 1));
                    if (!sel_applied(site[1:0]) && site[1:0] != last_site)
                        fail($sformatf("WE%0d made, which sel never held (sel %0d)", site + 1, sel));
                    sink_pending = 0;
                    last_we_make = event_time;
                    last_site = site[1:0];
                    make_setting = settle;
                    loop_closed = 1;
                end
            end

            // one sink pulse per change-over, ending halfway through the settle
            if (sink && !sink_before) begin
                if (event_time != last_rise) fail("sink started off a rising edge");
                if (sink_pending) fail("second sink pulse before its change-over");
                sink_pending = 1;
                sink_rise = event_time;
            end
            if (!sink && sink_before) begin
                expected = (settle_table[make_setting] / 2) * PERIOD;
                if (sink_pending) begin
                    if (!pd_recent()) fail("sink stopped before its change-over");
                    sink_pending = 0;
                end else if (event_time - last_we_make == expected)
                    sink_ends_checked[make_setting]++;
                else if (!(pd_recent() && event_time - last_we_make < expected))
                    fail($sformatf("sink ran %0.1f cycles after the make at settle %0d, not %0d",
                                   (event_time - last_we_make) / PERIOD, make_setting,
                                   settle_table[make_setting] / 2));
            end

            // ready and the settle; a ready that comes back between edges follows pd or sel
            if (ready && (pd || con != onehot(sel) || con_cal))
                fail($sformatf("ready high with pd %b, sel %0d, con %b, con_cal %b", pd, sel, con, con_cal));
            if (ready && !ready_before) begin
                last_ready_rise = event_time;
                expected = settle_table[make_setting] * PERIOD;
                if (last_we_make < 0 || last_wake > last_we_make)
                    fail("ready rose with no change-over to a WE since the wake");
                else if (last_pd_taken > last_we_make)
                    fail("ready came back after a pd that the synchroniser took up");
                else if (event_time == last_rise) begin
                    if (event_time - last_we_make != expected)
                        fail($sformatf("ready %0.1f cycles after the make at settle %0d, not %0d",
                                       (event_time - last_we_make) / PERIOD, make_setting,
                                       settle_table[make_setting]));
                    else settles_checked[make_setting]++;
                end else if (event_time - last_we_make < expected)
                    fail($sformatf("ready came back %0.1f cycles after the make at settle %0d",
                                   (event_time - last_we_make) / PERIOD, make_setting));
            end
            if (ready) check_reading();
        end
        on_bus_before = on_bus;
        parked_before = parked;
        sink_before = sink;
        ready_before = ready;
        core_before = en_core === 1'b1;
        others_before = others;
    end

    // ical off its park line half a cycle after the core wakes, unless pd cut the wake short
    task automatic check_park_open(input realtime wake_time);
        #(HALF_PERIOD + 0.002);
        if (rst_n && last_wake == wake_time && en_core === 1'b1 && park_cal !== 1'b0 && !pd_recent())
            fail("ical still on its park line half a cycle after the core woke");
    endtask

    always @(posedge en_cmp) last_en_cmp_rise = $realtime;

    // in reset ical sits on its park line alone, and every other site is parked
    always @(negedge rst_n) begin
        rejoin_after_reset = 1;
        #0.001;
        if (checking && (con !== 4'b0000 || park !== 4'b1111 || con_cal !== 1'b0 || park_cal !== 1'b1
                         || en_core !== 1'b0 || en_cmp !== 1'b0 || sink !== 1'b0 || ready !== 1'b0))
            fail($sformatf("reset state con %b, park %b, con_cal %b, park_cal %b", con, park, con_cal,
                           park_cal));
    end

    always @(posedge rst_n) reset_release = $realtime;

    // ical is back on the buses, beside its park line, one cycle after the core sleeps
    task automatic check_rejoin(input realtime sleep_time);
        #(PERIOD + 0.002);
        if (rst_n && last_sleep == sleep_time && (con_cal !== 1'b1 || park_cal !== 1'b1))
            fail($sformatf("ical not on the buses and its park line a cycle after the core slept (con_cal %b, park_cal %b)",
                           con_cal, park_cal));
    endtask

    // Search: seven strobes per wake, each from a falling edge to the rising edge that takes
    // its decision up. The six trim decisions strobe 15 us after their trial and the half leg
    // 5 us after its own.
    int         strobes = 0;
    int         decisions = 0;
    logic [6:0] decided;
    logic [6:0] kept_at_wake;
    realtime    last_trim_change = 0;
    realtime    last_half_rise = -1;
    realtime    last_strobe_rise = -1;
    realtime    completion_time = -1;
    realtime    wake_start = -1;
    int         searches_checked = 0;
    int         searches_cut = 0;

    always @(trim or half) last_trim_change = $realtime;
    always @(posedge half) last_half_rise = $realtime;

    always @(posedge en_cmp) begin
        wake_start = $realtime;
        strobes = 0;
        decisions = 0;
        decided = '0;
        kept_at_wake = {code, half};
        model.clear();
    end

    always @(posedge strobe) begin
        if (checking) begin
            strobes++;
            if (strobes > 7) fail("more than seven strobes in one wake");
            if (strobes == 1 && $realtime - last_en_cmp_rise != FIRST_STROBE_CYCLES * PERIOD)
                fail($sformatf("first strobe %0.1f cycles after the release was taken up",
                               ($realtime - last_en_cmp_rise) / PERIOD));
            if (strobes > 1 && $realtime - last_strobe_rise != (strobes == 7 ? PERIOD : 2 * PERIOD))
                fail($sformatf("strobe %0d came %0.1f cycles after the one before", strobes,
                               ($realtime - last_strobe_rise) / PERIOD));
            last_strobe_rise = $realtime;
            if (en_cmp !== 1'b1) fail("strobe with the comparator off");
            if (con_cal !== 1'b1 || con !== 4'b0000 || park_cal !== 1'b0 || en_core !== 1'b1)
                fail($sformatf("strobe with ical off the buses (con %b, con_cal %b)", con, con_cal));
            // the half leg is the seventh decision
            if (half !== (strobes == 7))
                fail($sformatf("strobe %0d with the half leg %b", strobes, half));
            // Out settles to 0.6 % of a trim step in 15 us, so no trim strobe may come sooner.
            // The half leg's step is half a code, and it gets half a cycle.
            if (strobes < 7 && $realtime - last_trim_change < 1.5 * PERIOD - 1.0)
                fail($sformatf("strobe %0.2f us after the trial changed",
                               ($realtime - last_trim_change) / 1000.0));
            if (strobes == 7 && ($realtime - last_half_rise != HALF_PERIOD
                                 || $realtime - last_trim_change != HALF_PERIOD))
                fail($sformatf("half leg strobed %0.2f us after its trial",
                               ($realtime - last_half_rise) / 1000.0));
        end
    end

    always @(negedge strobe) begin
        realtime fall_time;
        logic    decision;
        fall_time = $realtime;
        decision = cmp;
        if (checking) begin
            if (fall_time != last_rise || fall_time - last_strobe_rise != HALF_PERIOD)
                fail($sformatf("strobe fell %0.2f us after it rose, off the rising edge",
                               (fall_time - last_strobe_rise) / 1000.0));
            decisions++;
            decided = {decided[5:0], decision};
            // the sink starts on the edge that completes the search
            #0.002;
            if (decisions == 7 && sink && sink_rise == fall_time) begin
                completion_time = sink_rise;
                check_code();
            end
        end
    end

    // a wake whose search was cut by pd keeps the value it started with
    always @(negedge en_cmp) begin
        #(PERIOD);
        if (checking && rst_n && wake_start >= 0 && completion_time < wake_start) begin
            searches_cut++;
            if ({code, half} !== kept_at_wake || {code, half} !== expected_kept)
                fail($sformatf("cut search changed the kept value from %0d to %0d", kept_at_wake,
                               {code, half}));
        end
    end

    // The search result sits at most half a step below the needed code, and the kept value
    // within half a step of it unless a move is being held, both widened by the largest shift
    // that offset and noise gave a decision.
    task automatic check_code();
        real        needed;
        real        shift;
        real        lowest;
        real        highest;
        real        error;
        logic [6:0] previous;
        bit         held;

        needed = model.needed_code;
        shift = model.worst_shift + 1.0e-9;
        previous = expected_kept;
        take_result(decided);
        held = run_length > 0 || (expected_kept == previous
                                  && (decided > previous || int'(decided) + 1 < int'(previous)));
        searches_checked++;
        if ({code, half} !== expected_kept)
            fail($sformatf("kept value %0d after the search result %0d, not %0d", {code, half},
                           decided, expected_kept));

        lowest = needed - 0.5 - shift;
        highest = needed + shift;
        if (lowest < 0.0) lowest = 0.0;
        if (lowest > 63.5) lowest = 63.5;
        if (highest < 0.0) highest = 0.0;
        if (highest > 63.5) highest = 63.5;
        if (real'(decided) / 2.0 < lowest || real'(decided) / 2.0 > highest)
            fail($sformatf("needed %0.2f gave the result %0d, outside %0.0f to %0.0f", needed, decided,
                           2.0 * lowest, 2.0 * highest));

        if (held) return;
        moves_checked++;
        error = real'({code, half}) / 2.0 - needed;
        if (needed < 0.0 && code !== 6'd0)
            fail($sformatf("needed %0.2f below the range gave code %0d", needed, code));
        else if (needed > 64.0 && code !== 6'd63)
            fail($sformatf("needed %0.2f above the range gave code %0d", needed, code));
        else if (needed >= 0.0 && needed <= 64.0 && (error > 0.5 + shift || -error > 0.5 + shift))
            fail($sformatf("needed %0.2f gave kept value %0d, %0.3f steps off with %0.3f allowed",
                           needed, {code, half}, error, 0.5 + shift));
    endtask

    // the kept code moves only on the edge that completes a search, where the last strobe falls
    task automatic check_code_change(input realtime change_time, input logic [5:0] value);
        #(HALF_PERIOD + 1.0);
        if (change_time != completion_time)
            fail($sformatf("code moved to %0d with no completed search", value));
    endtask

    always @(code)
        if (checking && rst_n)
            fork
                check_code_change($realtime, code);
            join_none

    // stimulus
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Disturbance times after the release, which comes 1 ns after a clock edge. The early
    // ones fall 1 ns after and 1 ns before every edge from the release through the search
    // and the change-over. The late ones sit either side of the sink release and of ready,
    // and in the reading. Each kind of disturbance takes them in turn.
    localparam int EARLY = 4 * (MAKE_CYCLES + 2) + 1;
    realtime early_delays [EARLY];
    realtime late_delays [$];
    int      reading_offsets [4] = '{4, 7, 10, 14};
    int      early_next [4] = '{0, 0, 0, 0};
    int      late_next [4] = '{0, 0, 0, 0};
    bit      early_hit [4][EARLY];
    int      late_hits = 0;
    int      early_missed = 0;
    int      late_used = 0;
    realtime widths [5] = '{PERIOD / 4, PERIOD / 2, PERIOD, 1.5 * PERIOD, 3 * PERIOD};
    real     beyond [5] = '{64.0, 64.5, 66.0, -0.5, -2.0};
    bit      disturb_done;

    task automatic build_delays(input int setting);
        int length;
        length = settle_table[setting];
        early_delays[0] = 0;
        for (int step = 1; step <= (EARLY - 1) / 2; step++) begin
            early_delays[2 * step - 1] = step * HALF_PERIOD;
            early_delays[2 * step] = step * HALF_PERIOD - 2.0;
        end
        late_delays.delete();
        for (int step = -3; step <= 3; step++)
            late_delays.push_back((2 * (MAKE_CYCLES + length / 2) + step) * HALF_PERIOD);
        for (int step = -3; step <= 3; step++)
            late_delays.push_back((2 * (MAKE_CYCLES + length) + step) * HALF_PERIOD);
        foreach (reading_offsets[index])
            late_delays.push_back((2 * (MAKE_CYCLES + length) + reading_offsets[index]) * HALF_PERIOD);
        foreach (late_delays[index])
            if (index % 2) late_delays[index] -= 2.0;
        late_next = '{0, 0, 0, 0};
    endtask

    task automatic change_sel(input logic [1:0] value, input bit skewed);
        if (skewed && value[0] != sel[0] && value[1] != sel[1]) begin
            sel[0] = value[0];
            #(PERIOD / 4);
        end
        sel = value;
    endtask

    task automatic disturb(input int kind, input realtime delay, input realtime width,
                           input logic [1:0] new_sel, input bit skewed);
        logic [1:0] old_sel;
        #(delay);
        case (kind)
            1: begin
                pd = 1'b1;
                #(width);
                pd = 1'b0;
            end
            2: change_sel(new_sel, skewed);
            3: begin
                old_sel = sel;
                change_sel(new_sel, skewed);
                #(width);
                change_sel(old_sel, skewed);
            end
            default: ;
        endcase
        disturb_done = 1;
    endtask

    // ready, or for a short point a settle under way, once the disturbance is over
    task automatic wait_settled(input bit full, input int limit, input string what, output bit seen);
        seen = 0;
        for (int count = 0; count < limit; count++) begin
            @(negedge clk);
            if (disturb_done && (ready === 1'b1 || (!full && sink === 1'b1 && !sink_pending))) begin
                seen = 1;
                return;
            end
        end
        fail($sformatf("no %s within %0d cycles %s", full ? "ready" : "change-over", limit, what));
    endtask

    // One needed gain: release pd, disturb it once, check the reading, and back to hold.
    // Short points end in the settle, so only the full ones wait the long settings out.
    task automatic run_point(input int point, input int setting, input bit full, input real needed);
        int         kind;
        int         slot;
        int         index;
        realtime    delay;
        realtime    release_time;
        logic [1:0] new_sel;
        bit         seen;
        int         length;

        length = settle_table[setting];
        kind = point % 4;
        slot = point / 4;
        if (!full || (setting < 2 && slot % 2)) begin
            index = early_next[kind] % EARLY;
            early_next[kind]++;
            early_hit[kind][index] = 1;
            delay = early_delays[index];
        end else begin
            index = late_next[kind] % late_delays.size();
            late_next[kind]++;
            if (kind != 0 && late_next[kind] <= late_delays.size()) late_hits++;
            delay = late_delays[index];
        end
        new_sel = sel + 2'd1 + 2'(slot % 3);
        model.needed_code = needed;

        // release just after a rising edge or just after a falling one
        @(posedge clk);
        #1;
        if (point % 8 >= 4) #(HALF_PERIOD);
        release_time = $realtime;
        pd = 1'b0;
        disturb_done = (kind == 0);
        if (kind != 0)
            fork
                disturb(kind, delay, widths[slot % 5], new_sel, slot % 2);
            join_none

        wait_settled(full, full ? 3 * length + 120 : 150,
                     $sformatf("after the release (point %0d, kind %0d, delay %0.3f us)", point, kind,
                               delay / 1000.0), seen);
        if (seen && full && kind == 0 && last_ready_rise - release_time > (MAKE_CYCLES + length) * PERIOD)
            fail($sformatf("wake took %0.1f cycles to ready at settle %0d",
                           (last_ready_rise - release_time) / PERIOD, setting));

        // a sel change in the reading, at an edge or between
        if (seen && full && kind == 3) begin
            cycles(2);
            #(1 + (slot % 2) * HALF_PERIOD);
            sel = sel + 2'd1;
            wait_settled(1, 2 * length + 40, "after a sel change in the reading", seen);
        end

        cycles(2);
        #(1 + (point % 3) * PERIOD / 3);
        disable fork;
        pd = 1'b1;

        // a pd pulse that the synchroniser caught may still give a short wake here
        cycles(8);
        #1;
        check_hold();
    endtask

    // in hold ical sits on its park line and on the buses, every WE on its park line
    task automatic check_hold();
        if (park !== 4'b1111 || park_cal !== 1'b1 || con !== 4'b0000 || con_cal !== 1'b1
            || en_core !== 1'b0 || ready !== 1'b0 || sink !== 1'b0)
            fail($sformatf("not parked in hold (park %b, park_cal %b, con %b, con_cal %b)",
                           park, park_cal, con, con_cal));
    endtask

    // the needed gain over every code in tenths of a step, and past both ends
    task automatic sweep(input int setting, input int full_every, input real offset_mv,
                         input real noise_mv, input int seed);
        settle = setting[1:0];
        model.offset_mv = offset_mv;
        model.noise_mv = noise_mv;
        model.seed = seed;
        build_delays(setting);
        late_used += 3 * late_delays.size();
        cycles(4);
        for (int point = 0; point < 645; point++)
            run_point(point, setting, (point / 4) % full_every == 0,
                      point < 640 ? point / 10.0 : beyond[point - 640]);
        $display("sweep at settle %0d with offset %0.1f mV and noise %0.1f mV: %0d failures so far",
                 setting, offset_mv, noise_mv, failures);
    endtask

    // one wake-up at settle 0 to a reading, and back to hold
    task automatic wake_once(input string where, output logic [6:0] reading, output bit valid);
        bit seen;
        @(posedge clk);
        #1;
        pd = 1'b0;
        disturb_done = 1;
        wait_settled(1, 60, where, seen);
        reading = {code, half};
        valid = seen && ^reading !== 1'bx;
        if (!valid) fail($sformatf("no reading %s", where));

        cycles(2);
        #(1 + PERIOD / 3);
        pd = 1'b1;
        cycles(8);
        #1;
        check_hold();
    endtask

    // reset in hold, away from the edges
    task automatic reset_in_hold();
        cycles(2);
        #(PERIOD / 3);
        rst_n = 1'b0;
        #(PERIOD);
        rst_n = 1'b1;
        cycles(3);
    endtask

    real worst_error = -1.0;
    string worst_error_where = "";

    function automatic real gain_error(input logic [6:0] reading, input real needed);
        real error;
        error = 100.0 * (model.gain(real'(reading) / 2.0) / model.gain(needed) - 1.0);
        return error < 0.0 ? -error : error;
    endfunction

    function automatic void take_error(input real error, input string where);
        if (error > worst_error) begin
            worst_error = error;
            worst_error_where = where;
        end
    endfunction

    // Steady code: from reset, 100 wake-ups at each needed gain a tenth of a step apart above
    // three base codes, with the search noise at 1.2 mV rms. Codes 13 and 22, below the held
    // range, run the same way for the count of changes there, which gates nothing.
    localparam int WAKE_UPS = 100;
    localparam real NOISE_MV = 1.2;
    int  base_codes [] = '{3, 23, 58};
    int  unheld_codes [] = '{13, 22};
    int  most_changes = -1;
    real most_changes_at = 0.0;
    real steady_error = -1.0;
    int  unheld_changes = -1;
    real unheld_changes_at = 0.0;
    real unheld_error = -1.0;

    task automatic steady_run(input int codes [], input int first_seed, inout int most,
                              inout real most_at, inout real largest);
        real        needed;
        real        error;
        int         changes;
        bit         valid;
        logic [6:0] reading;
        logic [6:0] previous;

        settle = 2'd0;
        model.offset_mv = 0.0;
        model.noise_mv = NOISE_MV;
        foreach (codes[base]) begin
            for (int tenth = 0; tenth < 10; tenth++) begin
                needed = codes[base] + tenth / 10.0;
                model.needed_code = needed;
                model.seed = first_seed + 10 * base + tenth;
                reset_in_hold();

                changes = 0;
                previous = 'x;
                for (int wake = 0; wake < WAKE_UPS; wake++) begin
                    wake_once($sformatf("in the steady run at %0.1f, wake-up %0d", needed, wake), reading, valid);
                    if (!valid) changes = WAKE_UPS;
                    else begin
                        if (wake > 0 && reading !== previous) changes++;
                        error = gain_error(reading, needed);
                        if (error > largest) largest = error;
                        take_error(error, $sformatf("steady at needed code %0.1f in wake-up %0d", needed, wake + 1));
                    end
                    previous = reading;
                end
                if (changes > most) begin
                    most = changes;
                    most_at = needed;
                end
            end
        end
    endtask

    // Steps of the needed gain between wake-ups, once the kept value has settled, from five
    // places above each base code. A step of 1.5 steps or more always lands two half steps
    // outside the band and is followed at once, while a smaller one can take three wake-ups
    // from code 23 up.
    localparam int SETTLE_WAKES = 6;
    localparam int WAKES_PER_STEP = 6;
    real gain_steps [12] = '{3.5, -3.5, 1.3, -1.3, -1.3, 1.3, 0.6, -0.6, -2.2, 2.2, 0.9, -0.9};
    real band_places [5] = '{0.05, 0.25, 0.45, 0.65, 0.85};
    real step_error = -1.0;
    real first_wake_error = -1.0;
    string first_wake_where = "";

    task automatic step_run();
        real        needed;
        real        error;
        bit         valid;
        logic [6:0] reading;
        int         run;

        settle = 2'd0;
        model.offset_mv = 0.0;
        model.noise_mv = NOISE_MV;
        run = 0;
        foreach (base_codes[base])
            foreach (band_places[place]) begin
                needed = base_codes[base] + band_places[place];
                model.needed_code = needed;
                model.seed = 600 + run;
                run++;
                reset_in_hold();
                for (int wake = 0; wake < SETTLE_WAKES; wake++)
                    wake_once($sformatf("before the steps at %0.2f", needed), reading, valid);

                foreach (gain_steps[step]) begin
                    needed += gain_steps[step];
                    model.needed_code = needed;
                    for (int wake = 0; wake < WAKES_PER_STEP; wake++) begin
                        wake_once($sformatf("after a step of %0.1f to %0.2f", gain_steps[step], needed),
                                  reading, valid);
                        if (!valid) continue;
                        error = gain_error(reading, needed);
                        if (error > step_error) step_error = error;
                        take_error(error, $sformatf("after a step of %0.1f to needed code %0.2f in wake-up %0d",
                                                    gain_steps[step], needed, wake + 1));
                        if (wake == 0 && error > first_wake_error) begin
                            first_wake_error = error;
                            first_wake_where = $sformatf("step of %0.1f to needed code %0.2f", gain_steps[step],
                                                         needed);
                        end
                    end
                end
            end
    endtask

    // a slow drift of 0.05 steps per wake-up over 100 wake-ups, up and down from each base code
    localparam real DRIFT_STEPS = 0.05;
    real drift_error = -1.0;

    task automatic drift_run();
        real        needed;
        real        error;
        real        direction;
        bit         valid;
        logic [6:0] reading;

        settle = 2'd0;
        model.offset_mv = 0.0;
        model.noise_mv = NOISE_MV;
        foreach (base_codes[base])
            for (int down = 0; down < 2; down++) begin
                direction = down ? -1.0 : 1.0;
                needed = base_codes[base] + 0.3 + (down ? WAKE_UPS * DRIFT_STEPS : 0.0);
                model.needed_code = needed;
                model.seed = 700 + 2 * base + down;
                reset_in_hold();
                for (int wake = 0; wake < SETTLE_WAKES; wake++)
                    wake_once($sformatf("before the drift from %0.2f", needed), reading, valid);

                for (int wake = 0; wake < WAKE_UPS; wake++) begin
                    needed += direction * DRIFT_STEPS;
                    model.needed_code = needed;
                    wake_once($sformatf("in the drift at %0.2f", needed), reading, valid);
                    if (!valid) continue;
                    error = gain_error(reading, needed);
                    if (error > drift_error) drift_error = error;
                    take_error(error, $sformatf("in the drift at needed code %0.2f", needed));
                end
            end
    endtask

    // the move scans of move_tb, which run beside this bench
    real lowest_moves_error = -1.0;
    real held_moves_error = -1.0;
    int  move_failures = 0;

    real shift_error = -1.0;

    function automatic void take_shift(input real error);
        if (error > shift_error) shift_error = error;
    endfunction

    initial begin
        if (!$value$plusargs("moves_lowest_pct=%f", lowest_moves_error)
            || !$value$plusargs("moves_held_pct=%f", held_moves_error)
            || !$value$plusargs("move_failures=%d", move_failures))
            fail("no figures of the move scans");
        failures += move_failures;

        #1 rst_n = 1'b0;
        #1 checking = 1;
        #12000 rst_n = 1'b1;
        cycles(3);

        sweep(0, 1, 0.0, 0.0, 11);
        sweep(1, 1, 0.0, 0.0, 12);
        sweep(0, 1, 3.0, 0.5, 13);
        sweep(1, 1, -3.0, 0.5, 14);
        sweep(2, 4, 2.0, 0.8, 15);
        sweep(3, 8, -2.0, 0.8, 16);
        steady_run(base_codes, 300, most_changes, most_changes_at, steady_error);
        steady_run(unheld_codes, 400, unheld_changes, unheld_changes_at, unheld_error);
        step_run();
        drift_run();

        for (int setting = 0; setting < 4; setting++) begin
            $display("settle %0d: %0d settles and %0d sink pulses counted", setting,
                     settles_checked[setting], sink_ends_checked[setting]);
            if (settles_checked[setting] < 40)
                fail($sformatf("only %0d settles counted at setting %0d", settles_checked[setting], setting));
        end
        $display("%0d completed and %0d cut searches checked, %0d kept values checked against the needed code, %0d moves held",
                 searches_checked, searches_cut, moves_checked, moves_held);
        for (int kind = 1; kind < 4; kind++)
            for (int index = 0; index < EARLY; index++)
                if (!early_hit[kind][index]) early_missed++;
        $display("disturbances: %0d early phases missed, %0d of %0d late ones applied",
                 early_missed, late_hits, late_used);
        if (early_missed > 0 || late_hits < late_used)
            fail("not every disturbance phase was applied");
        if (searches_checked < 6 * 645 + 10 * (base_codes.size() + unheld_codes.size()) * WAKE_UPS + 15 * 12 * WAKES_PER_STEP + 6 * WAKE_UPS
            || moves_checked < searches_checked / 2)
            fail($sformatf("only %0d searches and %0d kept values checked", searches_checked, moves_checked));
        $display("steady code: most changes %0d at needed code %0.1f, largest gain error %0.3f %%",
                 most_changes, most_changes_at, steady_error);
        $display("steady code below the held range: most changes %0d at needed code %0.1f, largest gain error %0.3f %%",
                 unheld_changes, unheld_changes_at, unheld_error);
        $display("gain steps: largest error %0.3f %% in every reading, %0.3f %% at the first wake-up after a step (%0s)",
                 step_error, first_wake_error, first_wake_where);
        $display("drift: largest error %0.3f %%", drift_error);
        $display("largest gain error of the steady, step and drift runs %0.3f %% %0s", worst_error, worst_error_where);
        $display("code_changes = %0d", most_changes);
        $display("gain_error_pct = %0.3f", steady_error);
        take_shift(step_error);
        take_shift(drift_error);
        take_shift(lowest_moves_error);
        take_shift(held_moves_error);
        $display("shift_gain_error_pct = %0.3f", shift_error);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
