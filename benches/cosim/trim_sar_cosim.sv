// d_cosim wrapper: one input and one output vector, most significant bit first on the
// XSPICE side, so the instance lists its nodes in the order written here.

`timescale 1ns / 1ps

module trim_sar_cosim (
    input  logic [7:0]  inputs,
    output logic [27:0] outputs
);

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

    trim_sar sequencer (
        .clk     (inputs[7]),
        .rst_n   (inputs[6]),
        .pd      (inputs[5]),
        .sel     (inputs[4:3]),
        .settle  (inputs[2:1]),
        .cmp     (inputs[0]),
        .ready   (ready),
        .code    (code),
        .trim    (trim),
        .half    (half),
        .en_core (en_core),
        .en_cmp  (en_cmp),
        .strobe  (strobe),
        .con     (con),
        .park    (park),
        .con_cal (con_cal),
        .park_cal(park_cal),
        .sink    (sink)
    );

    assign outputs = {ready, code, trim, half, en_core, en_cmp, strobe,
                      con, park, con_cal, park_cal, sink};

endmodule
