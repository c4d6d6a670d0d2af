// Behavioural readout for the logic bench: trim array gain, out against vcal, comparator

`timescale 1ns / 1ps

module readout_model (
    input  logic [5:0] trim,
    input  logic       half,
    input  logic       en_cmp,
    input  logic       strobe,
    output logic       cmp
);

    // out - vcal is 800 mV times the relative gain shortfall, since the needed gain
    // puts out exactly on vcal
    localparam real SPAN_MV = 800.0;

    // set by the bench
    real    needed_code = 23.0;
    real    offset_mv = 0.0;
    real    noise_mv = 0.0;
    integer seed = 1;

    // largest shift of the decision threshold from needed_code since the last clear, in steps
    real    worst_shift = 0.0;
    int     decisions = 0;

    function automatic real gain(input real code_value);
        return (54.0 + code_value) / 77.0;
    endfunction

    task automatic clear();
        worst_shift = 0.0;
        decisions = 0;
    endtask

    initial cmp = 1'b0;

    always @(posedge strobe) begin : decide
        real trial_gain;
        real needed_gain;
        real noise;
        real above_mv;
        real shift;

        trial_gain  = gain(real'(trim) + (half ? 0.5 : 0.0));
        needed_gain = gain(needed_code);
        noise       = 0.0;
        if (noise_mv > 0.0)
            noise = noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
        above_mv = SPAN_MV * (1.0 - trial_gain / needed_gain);

        // threshold gain is needed_gain * (1 - (offset - noise) / span)
        shift = 77.0 * needed_gain * (offset_mv - noise) / SPAN_MV;
        if (shift < 0.0) shift = -shift;
        if (shift > worst_shift) worst_shift = shift;
        decisions++;

        // a comparator that is off gives no decision
        if (en_cmp !== 1'b1) cmp <= #100 1'bx;
        else                 cmp <= #100 (above_mv + noise > offset_mv);
    end

endmodule
