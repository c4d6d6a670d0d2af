// Start-up and electrode sequencer of the potentiostat.
// In hold the calibration site sits on its park line and on the buses, so the sleeping core's
// buses rest at the park potential. A release of pd wakes the comparator and the core together,
// takes ical off its park line half a cycle later, and searches the gain by successive
// approximation in seven decisions (the six trim bits, then the half leg) before the buses pass
// break before make to the selected electrode. From code 23 up, a search just outside a
// one-step band around the kept value moves it only when three in a row land on that side, so
// search noise does not make the gain dither between wake-ups. Below code 23, and anywhere
// further out, a search moves the kept value at once.

`timescale 1ns / 1ps

module trim_sar #(
    parameter logic [5:0] RESET_CODE = 6'd23
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [1:0] sel,
    input  logic [1:0] settle,
    input  logic       cmp,

    output logic       ready,
    output logic [5:0] code,
    output logic [5:0] trim,
    output logic       half,
    output logic       en_core,
    output logic       en_cmp,
    output logic       strobe,
    output logic [3:0] con,
    output logic [3:0] park,
    output logic       con_cal,
    output logic       park_cal,
    output logic       sink
);

    typedef enum logic [2:0] {
        HOLD,
        WAKE,
        SEARCH,
        SWITCH,
        READ,
        SLEEP
    } state_t;

    // cycles from the core's wake to the first trial
    localparam int unsigned TRIAL_DELAY_CYCLES = 6;

    // successive searches half a step outside the band, on one side, that move the kept value
    localparam int unsigned CONFIRM_SEARCHES = 3;

    // Lowest kept value, in half steps, whose results just outside the band wait for
    // confirmation. A held reading can be a step plus the search noise and offset off, and
    // from code 23 up a step is at most 1.3 % of the gain, which leaves 0.7 % (5.6 mV) for the
    // noise and offset. Lower codes have larger steps, so there every result moves at once.
    localparam logic [6:0] HOLD_FROM = 7'd46;

    // settle from the change-over to ready, in cycles; the cells that each setting serves
    // are set by Rs*Cdl (10 us, 100 us, 1 ms, 10 ms) and by Cdl (10 nF, 100 nF, 1 uF, 1 uF),
    // because a negative step is discharged by the sink at a rate set by Cdl alone
    function automatic logic [11:0] settle_cycles(input logic [1:0] setting);
        case (setting)
            2'd0:    settle_cycles = 12'd8;
            2'd1:    settle_cycles = 12'd96;
            2'd2:    settle_cycles = 12'd1024;
            default: settle_cycles = 12'd3072;
        endcase
    endfunction

    // input synchronisers; sel and settle act only on two equal samples, so a skewed
    // change of their bits never selects a code that was not applied
    logic       pd_sync;
    logic [1:0] sel_sync [3];
    logic [1:0] settle_sync [3];
    logic       pd_s;
    logic [1:0] sel_s;
    logic [1:0] settle_s;
    logic       sel_stable;
    logic       settle_stable;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_sync <= 1'b1;
            for (int stage = 0; stage < 3; stage++) begin
                sel_sync[stage]    <= 2'b00;
                settle_sync[stage] <= 2'b00;
            end
        end else begin
            pd_sync        <= pd;
            sel_sync[0]    <= sel;
            settle_sync[0] <= settle;
            for (int stage = 1; stage < 3; stage++) begin
                sel_sync[stage]    <= sel_sync[stage - 1];
                settle_sync[stage] <= settle_sync[stage - 1];
            end
        end
    end

    // One flop is enough for pd, because it has a whole 10 us cycle to resolve before the
    // state machine reads it.
    assign pd_s          = pd_sync;
    assign sel_s         = sel_sync[1];
    assign settle_s      = settle_sync[1];
    assign sel_stable    = sel_sync[1] == sel_sync[2];
    assign settle_stable = settle_sync[1] == settle_sync[2];

    // sequencer
    state_t      state;
    logic [$clog2(TRIAL_DELAY_CYCLES)-1:0] count;
    logic [11:0] settle_count;
    logic [11:0] settle_end;
    logic [2:0]  bit_index;
    logic        phase;
    logic [6:0]  trial;
    logic [6:0]  kept;
    logic        kept_valid;
    logic [1:0]  run_length;
    logic        run_above;
    logic [1:0]  connected;
    logic [1:0]  target;
    logic        ready_q;
    logic        change_over;

    // Switch states from the rising edge, and requests for masks that the falling edge
    // takes up. A mask holds a switch open from the falling edge after its request to the
    // falling edge after that, so no mask moves on the edge that changes its switch.
    logic [3:0]  con_q;
    logic [3:0]  park_q;
    logic        con_cal_q;
    logic        park_cal_q;
    logic [3:0]  hold_con;
    logic [3:0]  hold_park;
    logic        hold_con_cal;
    logic        hold_park_cal;
    logic [3:0]  mask_con;
    logic [3:0]  mask_park;
    logic        mask_con_cal;
    logic        mask_park_cal;

    function automatic logic [3:0] onehot(input logic [1:0] index);
        onehot = 4'b0001 << index;
    endfunction

    // Kept value and search result in half steps. A result at the kept value or one below it
    // puts the ideal within half a step of the reading, so the kept value stays. A result two
    // or more half steps outside that band is a real change of the gain, because search noise
    // never reaches that far, and it moves the kept value at once. From HOLD_FROM up, a result
    // just outside starts or extends a run, and only CONFIRM_SEARCHES of them in a row on the
    // same side move the kept value. Below it, such a result moves the value at once. A move
    // places the result on the band's outer edge. A result in the band, or on the other side,
    // clears the run.
    logic [6:0] result;
    logic       above;
    logic       below;
    logic       beyond;
    logic       holds;
    logic       same_side;
    logic       confirmed;

    assign result    = {trial[6:1], cmp};
    assign above     = result > kept;
    assign below     = {1'b0, result} + 8'd1 < {1'b0, kept};
    assign beyond    = {1'b0, result} > {1'b0, kept} + 8'd1
                       || {1'b0, result} + 8'd2 < {1'b0, kept};
    assign holds     = kept >= HOLD_FROM;
    assign same_side = (above || below) && (run_length == 0 || run_above == above);
    assign confirmed = same_side && (!holds || 32'(run_length) == CONFIRM_SEARCHES - 1);

    // a change-over, or a wake whose park mask is out, finishes before a power-down is taken up
    assign change_over = (state == SWITCH && settle_count == 0) || (state == WAKE && count == 0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= HOLD;
            count         <= '0;
            settle_count  <= '0;
            settle_end    <= settle_cycles(2'd0);
            bit_index     <= '0;
            phase         <= 1'b0;
            trial         <= '0;
            kept          <= {RESET_CODE, 1'b0};
            kept_valid    <= 1'b0;
            run_length    <= '0;
            run_above     <= 1'b0;
            connected     <= 2'd0;
            target        <= 2'd0;
            ready_q       <= 1'b0;
            en_core       <= 1'b0;
            en_cmp        <= 1'b0;
            sink          <= 1'b0;
            con_q         <= 4'b0000;
            park_q        <= 4'b1111;
            con_cal_q     <= 1'b0;
            park_cal_q    <= 1'b1;
            hold_con      <= 4'b0000;
            hold_park     <= 4'b0000;
            hold_con_cal  <= 1'b0;
            hold_park_cal <= 1'b0;
        end else begin
            hold_con      <= 4'b0000;
            hold_park     <= 4'b0000;
            hold_con_cal  <= 1'b0;
            hold_park_cal <= 1'b0;

            if (pd_s && state != HOLD && state != SLEEP && !change_over) begin
                state        <= SLEEP;
                ready_q      <= 1'b0;
                en_cmp       <= 1'b0;
                sink         <= 1'b0;
                hold_con     <= 4'b1111;
                hold_con_cal <= 1'b1;
            end else begin
                case (state)
                    // ical rejoins the buses a cycle after the core sleeps, or after reset, and
                    // never on the edge where the core sleeps, because the buses would then
                    // tie the park line to a core that is still awake. A release waits for the
                    // rejoin, so the core always wakes on buses that ical has held for a cycle.
                    //
                    // The core wakes with ical on the buses and on its park line, and the park
                    // switch opens on the falling edge half a cycle later. Opening it sooner
                    // lets the site droop while the WE amplifier is still starting up.
                    HOLD: begin
                        con_cal_q <= 1'b1;
                        if (!pd_s && con_cal_q) begin
                            state         <= WAKE;
                            count         <= '0;
                            en_cmp        <= 1'b1;
                            en_core       <= 1'b1;
                            hold_park_cal <= 1'b1;
                        end
                    end

                    WAKE: begin
                        count <= count + 1'b1;
                        if (count == 0)
                            park_cal_q <= 1'b0;
                        if (32'(count) == TRIAL_DELAY_CYCLES - 1) begin
                            state     <= SEARCH;
                            bit_index <= 3'd6;
                            phase     <= 1'b0;
                            trial     <= 7'b1000000;
                        end
                    end

                    // A kept bit means out stayed above vcal, so the gain is still low. The
                    // half leg moves out by only half a step, so its decision gets one cycle
                    // where the trim bits get two.
                    SEARCH: begin
                        phase <= !phase || bit_index == 3'd1;
                        if (phase) begin
                            trial[bit_index] <= cmp;
                            if (bit_index == 3'd0) begin
                                if (!kept_valid || beyond || confirmed) begin
                                    kept       <= (above || !kept_valid) ? result : result + 7'd1;
                                    run_length <= '0;
                                end else if (same_side) begin
                                    run_length <= run_length + 1'b1;
                                    run_above  <= above;
                                end else begin
                                    run_length <= '0;
                                end
                                kept_valid    <= 1'b1;

                                // an unsettled sel keeps the last electrode for now, and
                                // the read state follows once sel is stable
                                state         <= SWITCH;
                                settle_count  <= '0;
                                target        <= sel_stable ? sel_s : connected;
                                en_cmp        <= 1'b0;
                                hold_park     <= onehot(sel_stable ? sel_s : connected);
                                hold_park_cal <= 1'b1;
                                // the sink's 1 uA step settles on ical before the
                                // change-over, and it keeps the pass pair conducting when
                                // a negative step cuts the new site's current off
                                sink          <= 1'b1;
                            end else begin
                                trial[bit_index - 1'b1] <= 1'b1;
                                bit_index <= bit_index - 1'b1;
                            end
                        end
                    end

                    // change-over, settle, release the sink, then ready
                    SWITCH: begin
                        settle_count <= settle_count + 1'b1;
                        if (settle_count == 0) begin
                            con_q      <= onehot(target);
                            park_q     <= ~onehot(target);
                            con_cal_q  <= 1'b0;
                            park_cal_q <= 1'b1;
                            connected  <= target;
                            settle_end <= settle_cycles(settle_stable ? settle_s : 2'd3);
                        end
                        // the loop takes up the sink's 1 uA only slowly on a low-Rs site at
                        // low current, so the sink stops halfway through the settle
                        if (settle_count == settle_end >> 1)
                            sink <= 1'b0;
                        if (settle_count == settle_end) begin
                            state   <= READ;
                            ready_q <= 1'b1;
                        end
                    end

                    READ: begin
                        if (sel_stable && sel_s != connected) begin
                            state        <= SWITCH;
                            settle_count <= '0;
                            target       <= sel_s;
                            ready_q      <= 1'b0;
                            hold_park    <= onehot(sel_s) | con_q;
                            sink         <= 1'b1;
                        end
                    end

                    SLEEP: begin
                        state      <= HOLD;
                        con_q      <= 4'b0000;
                        con_cal_q  <= 1'b0;
                        park_q     <= 4'b1111;
                        park_cal_q <= 1'b1;
                        en_core    <= 1'b0;
                    end

                    default: state <= HOLD;
                endcase
            end
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mask_con      <= 4'b0000;
            mask_park     <= 4'b0000;
            mask_con_cal  <= 1'b0;
            mask_park_cal <= 1'b0;
        end else begin
            mask_con      <= hold_con;
            mask_park     <= hold_park;
            mask_con_cal  <= hold_con_cal;
            mask_park_cal <= hold_park_cal;
        end
    end

    assign con      = con_q & ~mask_con;
    assign park     = park_q & ~mask_park;
    assign con_cal  = con_cal_q & ~mask_con_cal;
    assign park_cal = park_cal_q & ~mask_park_cal;

    // Comparator strobe, from the falling edge in the last cycle of a decision to the rising
    // edge that takes it up. The strobe must fall between the last trim decision and the half
    // leg, which are one cycle apart, so it is the difference of a toggle on the falling edge
    // and its copy on the rising edge. The comparator's output latch holds the decision.
    logic strobe_set;
    logic strobe_clear;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe_set <= 1'b0;
        else if (state == SEARCH && phase)
            strobe_set <= !strobe_set;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) strobe_clear <= 1'b0;
        else        strobe_clear <= strobe_set;
    end

    assign strobe = strobe_set ^ strobe_clear;

    // the trim outputs carry the half leg as their least significant bit
    assign code         = kept[6:1];
    assign {trim, half} = (state == SEARCH) ? trial : kept;

    // ready drops without waiting for the synchroniser, and stays low while a pd pulse is in
    // it, so a pulse shorter than a cycle does not let ready back before SLEEP. The flop can be
    // metastable only while pd moves, and then only holds ready low.
    assign ready = ready_q && !pd && !pd_sync && (sel == connected);

endmodule
