`timescale 1ns / 1ps
// d_cosim shell of edge_sequencer: pin i of each bridge list is bit i here

module sequencer_cosim (
    input  wire [0:9]  din,
    output wire [0:29] dout
);

    // The deck loads every comparator and detector with a kit inverter, so
    // those six inputs arrive inverted and are turned back here.
    edge_sequencer sequencer (
        .clk        (din[0]),
        .rst_n      (din[1]),
        .pwm        (din[2]),
        .fast       (din[3]),
        .sw_neg     (~din[4]),
        .above_mid  (~din[5]),
        .above_top  (~din[6]),
        .gl_below   (~din[7]),
        .gl_above   (~din[8]),
        .gh_high    (~din[9]),
        .pre_on     ({dout[4], dout[3], dout[2], dout[1], dout[0]}),
        .norm_on    ({dout[9], dout[8], dout[7], dout[6], dout[5]}),
        .pre_off    ({dout[14], dout[13], dout[12], dout[11], dout[10]}),
        .norm_off   ({dout[19], dout[18], dout[17], dout[16], dout[15]}),
        .pre_dump   (dout[20]),
        .hs_tie_on  (dout[21]),
        .hs_pre_arm (dout[22]),
        .hs_norm_arm(dout[23]),
        .hs_tie_off (dout[24]),
        .ls_tie_on  (dout[25]),
        .ls_slow_on (dout[26]),
        .ls_slow_off(dout[27]),
        .ls_hold    (dout[28]),
        .mid_fast   (dout[29])
    );

endmodule
