// Start-up and electrode sequencer of the potentiostat.
// Each release of power-down wakes the readout core on the calibration site, searches the
// 6-bit trim code by successive approximation against the comparator (one bit every two
// cycles, strobe on the falling edge of the second), then hands the buses from the
// calibration site to the selected electrode. Each site moves break before make: the new
// site leaves the park line half a cycle before the buses change over, and the old one
// rejoins it half a cycle after, so the WE loop is never open. The force-bus sink runs
// from a cycle ahead of the change-over through the first half of a settle time chosen on
// `settle`, and `ready` rises at its end. `ready` falls at once when `pd` or `sel` changes.
// The kept code survives hold and is only replaced when a search completes.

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

    localparam int unsigned WAKE_CYCLES = 4;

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
    logic [1:0] pd_sync;
    logic [1:0] sel_sync [3];
    logic [1:0] settle_sync [3];
    logic       pd_s;
    logic [1:0] sel_s;
    logic [1:0] settle_s;
    logic       sel_stable;
    logic       settle_stable;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_sync <= 2'b11;
            for (int stage = 0; stage < 3; stage++) begin
                sel_sync[stage]    <= 2'b00;
                settle_sync[stage] <= 2'b00;
            end
        end else begin
            pd_sync        <= {pd_sync[0], pd};
            sel_sync[0]    <= sel;
            settle_sync[0] <= settle;
            for (int stage = 1; stage < 3; stage++) begin
                sel_sync[stage]    <= sel_sync[stage - 1];
                settle_sync[stage] <= settle_sync[stage - 1];
            end
        end
    end

    assign pd_s          = pd_sync[1];
    assign sel_s         = sel_sync[1];
    assign settle_s      = settle_sync[1];
    assign sel_stable    = sel_sync[1] == sel_sync[2];
    assign settle_stable = settle_sync[1] == settle_sync[2];

    // sequencer
    state_t      state;
    logic [2:0]  count;
    logic [11:0] settle_count;
    logic [11:0] settle_end;
    logic [2:0]  bit_index;
    logic        phase;
    logic [5:0]  trial;
    logic [5:0]  kept;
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

    // a change-over or a make already requested finishes before a power-down is taken up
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
            kept          <= RESET_CODE;
            connected     <= 2'd0;
            target        <= 2'd0;
            ready_q       <= 1'b0;
            half          <= 1'b0;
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
                    HOLD: begin
                        if (!pd_s) begin
                            state         <= WAKE;
                            count         <= '0;
                            en_core       <= 1'b1;
                            en_cmp        <= 1'b1;
                            hold_park_cal <= 1'b1;
                        end
                    end

                    // core settles on the calibration site at the kept code, half leg off
                    WAKE: begin
                        count <= count + 1'b1;
                        if (count == 0) begin
                            park_cal_q <= 1'b0;
                            con_cal_q  <= 1'b1;
                        end
                        if (count == WAKE_CYCLES - 1) begin
                            state     <= SEARCH;
                            bit_index <= 3'd5;
                            phase     <= 1'b0;
                            trial     <= 6'b100000;
                        end
                    end

                    // a kept bit means out stayed above vcal, so the gain is still low
                    SEARCH: begin
                        phase <= ~phase;
                        if (phase) begin
                            trial[bit_index] <= cmp;
                            if (bit_index == 3'd0) begin
                                // an unsettled sel keeps the last electrode for now, and
                                // the read state follows once sel is stable
                                kept          <= {trial[5:1], cmp};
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
                            half       <= 1'b1;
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
                        half       <= 1'b0;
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

    // comparator strobe, launched on the falling edge in the second cycle of a bit
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) strobe <= 1'b0;
        else        strobe <= (state == SEARCH) && phase;
    end

    assign code  = kept;
    assign trim  = (state == SEARCH) ? trial : kept;

    // ready drops without waiting for the synchronisers, and stays low while a pd pulse is
    // in them, so a pulse shorter than the synchroniser does not let ready back before SLEEP.
    // The first stage can be metastable only while pd moves, and then only holds ready low.
    assign ready = ready_q && !pd && !pd_sync[0] && !pd_sync[1] && (sel == connected);

endmodule
