// Start-up and electrode sequencer of the potentiostat.
// Each release of power-down wakes the readout core on the calibration site, searches the
// 6-bit trim code by successive approximation against the comparator (one bit every two
// cycles, strobe on the falling edge of the second), then hands the buses from the
// calibration site to the selected electrode. Each site moves break before make: the new
// site leaves the park line half a cycle before the buses change over, and the old one
// rejoins it half a cycle after, so the WE loop is never open. The force-bus sink runs
// from a cycle ahead of the change-over through a settle time chosen on `settle` and stops
// two cycles before `ready`, which falls at once when `pd` or `sel` changes. The kept code
// survives hold and is only replaced when a search completes.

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
    localparam int unsigned SINK_TAIL = 2;

    // settle from the make to ready, in cycles, for Rs*Cdl up to 10 us, 100 us, 1 ms, 10 ms
    function automatic logic [11:0] settle_cycles(input logic [1:0] setting);
        case (setting)
            2'd0:    settle_cycles = 12'd8;
            2'd1:    settle_cycles = 12'd96;
            2'd2:    settle_cycles = 12'd640;
            default: settle_cycles = 12'd3072;
        endcase
    endfunction

    // input synchronisers
    logic [1:0] pd_sync;
    logic [1:0] sel_sync [2];
    logic [1:0] settle_sync [2];
    logic       pd_s;
    logic [1:0] sel_s;
    logic [1:0] settle_s;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_sync     <= 2'b11;
            sel_sync[0] <= 2'b00;
            sel_sync[1] <= 2'b00;
            settle_sync[0] <= 2'b00;
            settle_sync[1] <= 2'b00;
        end else begin
            pd_sync     <= {pd_sync[0], pd};
            sel_sync[0] <= sel;
            sel_sync[1] <= sel_sync[0];
            settle_sync[0] <= settle;
            settle_sync[1] <= settle_sync[0];
        end
    end

    assign pd_s     = pd_sync[1];
    assign sel_s    = sel_sync[1];
    assign settle_s = settle_sync[1];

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

    // switch states after the next make, and the switches to open half a cycle before it
    logic [3:0]  con_q;
    logic [3:0]  park_q;
    logic        con_cal_q;
    logic        park_cal_q;
    logic [3:0]  break_con;
    logic [3:0]  break_park;
    logic        break_con_cal;
    logic        break_park_cal;
    logic [3:0]  open_con;
    logic [3:0]  open_park;
    logic        open_con_cal;
    logic        open_park_cal;
    logic [3:0]  late_park;
    logic        late_park_cal;
    logic [3:0]  late_seen;
    logic        late_seen_cal;

    function automatic logic [3:0] onehot(input logic [1:0] index);
        onehot = 4'b0001 << index;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= HOLD;
            count          <= '0;
            settle_count   <= '0;
            settle_end     <= settle_cycles(2'd0);
            bit_index      <= '0;
            phase          <= 1'b0;
            trial          <= '0;
            kept           <= RESET_CODE;
            connected      <= 2'd0;
            target         <= 2'd0;
            ready_q        <= 1'b0;
            half           <= 1'b0;
            en_core        <= 1'b0;
            en_cmp         <= 1'b0;
            sink           <= 1'b0;
            con_q          <= 4'b0000;
            park_q         <= 4'b1111;
            con_cal_q      <= 1'b0;
            park_cal_q     <= 1'b1;
            break_con      <= 4'b0000;
            break_park     <= 4'b0000;
            break_con_cal  <= 1'b0;
            break_park_cal <= 1'b0;
            late_park      <= 4'b0000;
            late_park_cal  <= 1'b0;
        end else begin
            break_con      <= 4'b0000;
            break_park     <= 4'b0000;
            break_con_cal  <= 1'b0;
            break_park_cal <= 1'b0;
            late_park      <= 4'b0000;
            late_park_cal  <= 1'b0;

            if (pd_s && state != HOLD && state != SLEEP) begin
                state         <= SLEEP;
                ready_q       <= 1'b0;
                en_cmp        <= 1'b0;
                sink          <= 1'b0;
                break_con     <= 4'b1111;
                break_con_cal <= 1'b1;
            end else begin
                case (state)
                    HOLD: begin
                        if (!pd_s) begin
                            state          <= WAKE;
                            count          <= '0;
                            en_core        <= 1'b1;
                            en_cmp         <= 1'b1;
                            break_park_cal <= 1'b1;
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
                                kept          <= {trial[5:1], cmp};
                                state         <= SWITCH;
                                settle_count  <= '0;
                                target        <= sel_s;
                                en_cmp        <= 1'b0;
                                break_park    <= onehot(sel_s);
                                // the sink holds the force bus while the buses float, so the
                                // pass pair keeps its bias and the make pushes little charge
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
                            late_park     <= con_q;
                            late_park_cal <= con_cal_q;
                            con_q      <= onehot(target);
                            park_q     <= ~onehot(target);
                            con_cal_q  <= 1'b0;
                            park_cal_q <= 1'b1;
                            connected  <= target;
                            half       <= 1'b1;
                            settle_end <= settle_cycles(settle_s);
                        end
                        if (settle_count == settle_end - SINK_TAIL)
                            sink <= 1'b0;
                        if (settle_count == settle_end) begin
                            state   <= READ;
                            ready_q <= 1'b1;
                        end
                    end

                    READ: begin
                        if (sel_s != connected) begin
                            state      <= SWITCH;
                            settle_count <= '0;
                            target     <= sel_s;
                            ready_q    <= 1'b0;
                            break_park <= onehot(sel_s);
                            sink       <= 1'b1;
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

    // A requested break opens its switches on the falling edge ahead of the next rising
    // edge, and a late park holds the old site off the park line from the change-over to
    // the falling edge after it. Each mask lasts while its request and its falling-edge
    // copy disagree in the right sense, which is exactly half a cycle.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            open_con      <= 4'b0000;
            open_park     <= 4'b0000;
            open_con_cal  <= 1'b0;
            open_park_cal <= 1'b0;
            late_seen     <= 4'b0000;
            late_seen_cal <= 1'b0;
        end else begin
            open_con      <= break_con;
            open_park     <= break_park;
            open_con_cal  <= break_con_cal;
            open_park_cal <= break_park_cal;
            late_seen     <= late_park;
            late_seen_cal <= late_park_cal;
        end
    end

    assign con      = con_q & ~(open_con & break_con);
    assign park     = park_q & ~(open_park & break_park) & ~(late_park & ~late_seen);
    assign con_cal  = con_cal_q & ~(open_con_cal & break_con_cal);
    assign park_cal = park_cal_q & ~(open_park_cal & break_park_cal)
                    & ~(late_park_cal & ~late_seen_cal);

    // comparator strobe, launched on the falling edge in the second cycle of a bit
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) strobe <= 1'b0;
        else        strobe <= (state == SEARCH) && phase;
    end

    assign code  = kept;
    assign trim  = (state == SEARCH) ? trial : kept;

    // ready drops without waiting for the synchronisers
    assign ready = ready_q && !pd && (sel == connected);

endmodule
