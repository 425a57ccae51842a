`timescale 1ns / 1ps
// d_cosim shell of edge_sequencer: pin i of each bridge list is bit i here

module sequencer_cosim (
    input  wire [0:11] din,
    output wire [0:29] dout
);

    wire [0:29] code;

    // d_cosim drops an output change in which some bits rise and others fall
    // at the same instant, so every rise is held back by 111 ps.
    genvar bit_index;
    for (bit_index = 0; bit_index < 30; bit_index = bit_index + 1) begin : hold_rise
        assign #(0.111, 0.001) dout[bit_index] = code[bit_index];
    end

    // The deck loads every comparator and detector with a kit inverter, so
    // those eight inputs arrive inverted and are turned back here.
    edge_sequencer sequencer (
        .clk        (din[0]),
        .rst_n      (din[1]),
        .pwm        (din[2]),
        .fast       (din[3]),
        .sw_neg     (~din[4]),
        .above_low  (~din[5]),
        .above_mid  (~din[6]),
        .above_high (~din[7]),
        .above_top  (~din[8]),
        .gl_below   (~din[9]),
        .gl_above   (~din[10]),
        .gh_high    (~din[11]),
        .pre_on     ({code[4], code[3], code[2], code[1], code[0]}),
        .norm_on    ({code[9], code[8], code[7], code[6], code[5]}),
        .pre_off    ({code[14], code[13], code[12], code[11], code[10]}),
        .norm_off   ({code[19], code[18], code[17], code[16], code[15]}),
        .pre_dump   (code[20]),
        .hs_tie_on  (code[21]),
        .hs_pre_arm (code[22]),
        .hs_norm_arm(code[23]),
        .hs_tie_off (code[24]),
        .ls_tie_on  (code[25]),
        .ls_slow_on (code[26]),
        .ls_slow_off(code[27]),
        .ls_hold    (code[28]),
        .mid_fast   (code[29])
    );

endmodule
