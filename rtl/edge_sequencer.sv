// Edge sequencer of the Gaussian-edge switching-node driver.
// A clocked phase machine walks each PWM edge through low-side release, charge,
// tie-up, discharge, tie-down and low-side engage. Because an edge outruns the
// synchronised phase, the comparators also set a chain of set-reset flags that
// switch the segment enables directly, and the machine follows and clears them.
// On the rise the normal charge starts with the approach, eases back once the node
// lifts off and holds up to the triode entry. On the fall it starts largest and
// tapers in two steps before the diode level.

`timescale 1ns / 1ps

module edge_sequencer #(
    // A later code of an edge only drops bits of the one before, because the
    // drop-out of a normal segment is fast and its turn-on is slewed.
    parameter logic [4:0] PRE_CODE_SLOW = 5'd31,
    parameter logic [4:0] PRE_CODE_FAST = 5'd31,
    parameter logic [4:0] NORM1_SLOW    = 5'd10,
    parameter logic [4:0] NORM1_FAST    = 5'd22,
    parameter logic [4:0] LIFT_SLOW     = 5'd8,
    parameter logic [4:0] LIFT_FAST     = 5'd18,
    parameter logic [4:0] NORM2_SLOW    = 5'd8,
    parameter logic [4:0] NORM2_FAST    = 5'd16,
    parameter logic [4:0] NORM3_SLOW    = 5'd8,
    parameter logic [4:0] NORM3_FAST    = 5'd16,
    parameter logic [4:0] PREOFF_SLOW   = 5'd12,
    parameter logic [4:0] PREOFF_FAST   = 5'd24,
    parameter logic [4:0] NORM4_SLOW    = 5'd15,
    parameter logic [4:0] NORM4_FAST    = 5'd28,
    parameter logic [4:0] NORM5_SLOW    = 5'd13,
    parameter logic [4:0] NORM5_FAST    = 5'd24,
    parameter logic [4:0] NORM6_SLOW    = 5'd5,
    parameter logic [4:0] NORM6_FAST    = 5'd8,
    parameter int RELEASE_TIMEOUT   = 8,
    parameter int PRECHARGE_TIMEOUT = 6,
    parameter int CHARGE_TIMEOUT    = 6,
    parameter int PREDISCH_TIMEOUT  = 8,
    parameter int DISCHARGE_TIMEOUT = 8,
    parameter int ENGAGE_TIMEOUT    = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pwm,
    input  logic       fast,
    input  logic       sw_neg,
    input  logic       above_low,
    input  logic       above_mid,
    input  logic       above_high,
    input  logic       above_top,
    input  logic       gl_below,
    input  logic       gl_above,
    input  logic       gh_high,
    output logic [4:0] pre_on,
    output logic [4:0] norm_on,
    output logic [4:0] pre_off,
    output logic [4:0] norm_off,
    output logic       pre_dump,
    output logic       hs_tie_on,
    output logic       hs_pre_arm,
    output logic       hs_norm_arm,
    output logic       hs_tie_off,
    output logic       ls_tie_on,
    output logic       ls_slow_on,
    output logic       ls_slow_off,
    output logic       ls_hold,
    output logic       mid_fast
);

    // One-hot so that every enable is a short decode of the phase
    typedef enum logic [8:0] {
        IDLE_LOW       = 9'b000000001,
        LS_RELEASE     = 9'b000000010,
        PRE_CHARGE     = 9'b000000100,
        NORM_CHARGE    = 9'b000001000,
        TIE_UP         = 9'b000010000,
        PRE_DISCHARGE  = 9'b000100000,
        NORM_DISCHARGE = 9'b001000000,
        TIE_DOWN       = 9'b010000000,
        LS_ENGAGE      = 9'b100000000
    } phase_t;

    phase_t     phase, phase_next;
    logic [3:0] count;
    logic       fast_q;
    logic       neg_armed;
    logic       neg_seen;

    // Phase decode
    logic in_release, in_pre, in_norm, in_tie_up, in_pre_dis, in_norm_dis, in_tie_down;
    logic rising, falling;

    assign in_release  = phase[1];
    assign in_pre      = phase[2];
    assign in_norm     = phase[3];
    assign in_tie_up   = phase[4];
    assign in_pre_dis  = phase[5];
    assign in_norm_dis = phase[6];
    assign in_tie_down = phase[7];
    assign rising      = in_release | in_pre | in_norm | in_tie_up;
    assign falling     = in_pre_dis | in_norm_dis;

    // Edge progress flags
    logic ls_off, lift, mid_up, high_up, top_up, mid_down, low_down, neg_down;
    logic set_ls_off, set_lift, set_mid_up, set_high_up, set_top_up;
    logic set_mid_down, set_low_down, set_neg_down;
    logic past_ls_off, past_mid_up, past_high_up, past_top_up;
    logic past_mid_down, past_low_down, past_neg_down;

    // A timed-out phase counts as if its flag had been set
    assign past_ls_off   = (ls_off & in_release) | in_pre | in_norm | in_tie_up;
    assign past_mid_up   = (mid_up & rising) | in_norm | in_tie_up;
    assign past_high_up  = (high_up & rising) | in_tie_up;
    assign past_top_up   = (top_up & rising) | in_tie_up;
    assign past_mid_down = (mid_down & falling) | in_norm_dis;
    assign past_low_down = low_down & falling;
    assign past_neg_down = neg_down & falling;

    // The fall steps at above_high and above_mid, the rise at above_low
    // (lift-off), above_mid, above_high and the triode detector (above_top).
    assign set_ls_off   = in_release & (gl_below | (sw_neg & neg_armed));
    assign set_lift     = past_ls_off & above_low;
    assign set_mid_up   = past_ls_off & above_mid;
    assign set_high_up  = past_mid_up & above_high;
    assign set_top_up   = past_mid_up & above_top;
    assign set_mid_down = in_pre_dis & ~above_high;
    assign set_low_down = past_mid_down & ~above_mid;
    assign set_neg_down = past_mid_down & sw_neg;

    sequencer_flag ls_off_flag (
        .clk, .set(set_ls_off), .clear(~rising | ~rst_n), .flag(ls_off));
    sequencer_flag lift_flag (
        .clk, .set(set_lift), .clear(~rising | ~rst_n), .flag(lift));
    sequencer_flag mid_up_flag (
        .clk, .set(set_mid_up), .clear(~rising | ~rst_n), .flag(mid_up));
    sequencer_flag high_up_flag (
        .clk, .set(set_high_up), .clear(~rising | ~rst_n), .flag(high_up));
    sequencer_flag top_up_flag (
        .clk, .set(set_top_up), .clear(~rising | ~rst_n), .flag(top_up));
    sequencer_flag mid_down_flag (
        .clk, .set(set_mid_down), .clear(~falling | ~rst_n), .flag(mid_down));
    sequencer_flag low_down_flag (
        .clk, .set(set_low_down), .clear(~falling | ~rst_n), .flag(low_down));
    sequencer_flag neg_down_flag (
        .clk, .set(set_neg_down), .clear(~falling | ~rst_n), .flag(neg_down));

    // Synchronisers
    logic ls_off_s, mid_up_s, top_up_s, mid_down_s, neg_down_s;
    logic sw_neg_s, gl_above_s, gh_high_s;

    sequencer_sync #(.WIDTH(8)) sync (
        .clk, .rst_n,
        .async_in({ls_off, mid_up, top_up, mid_down, neg_down, sw_neg, gl_above, gh_high}),
        .sync_out({ls_off_s, mid_up_s, top_up_s, mid_down_s, neg_down_s, sw_neg_s, gl_above_s, gh_high_s}));

    // Timeouts
    logic timeout;

    always_comb begin
        case (phase)
            LS_RELEASE:     timeout = (count == 4'(RELEASE_TIMEOUT - 1));
            PRE_CHARGE:     timeout = (count == 4'(PRECHARGE_TIMEOUT - 1));
            NORM_CHARGE:    timeout = (count == 4'(CHARGE_TIMEOUT - 1));
            PRE_DISCHARGE:  timeout = (count == 4'(PREDISCH_TIMEOUT - 1));
            NORM_DISCHARGE: timeout = (count == 4'(DISCHARGE_TIMEOUT - 1));
            LS_ENGAGE:      timeout = (count == 4'(ENGAGE_TIMEOUT - 1));
            default:        timeout = 1'b0;
        endcase
    end

    // Next phase
    always_comb begin
        phase_next = phase;
        case (phase)
            IDLE_LOW:
                if (pwm) phase_next = LS_RELEASE;
            LS_RELEASE:
                if (!pwm) phase_next = LS_ENGAGE;
                else if (ls_off_s || timeout) phase_next = PRE_CHARGE;
            PRE_CHARGE:
                if (!pwm) phase_next = PRE_DISCHARGE;
                else if (mid_up_s || top_up_s || timeout) phase_next = NORM_CHARGE;
            NORM_CHARGE:
                if (!pwm) phase_next = PRE_DISCHARGE;
                else if (top_up_s || timeout) phase_next = TIE_UP;
            TIE_UP:
                if (!pwm) phase_next = PRE_DISCHARGE;
            PRE_DISCHARGE:
                if (pwm) phase_next = PRE_CHARGE;
                else if (mid_down_s || neg_down_s || timeout) phase_next = NORM_DISCHARGE;
            NORM_DISCHARGE:
                if (pwm) phase_next = PRE_CHARGE;
                else if (neg_down_s || timeout) phase_next = TIE_DOWN;
            TIE_DOWN:
                if (gh_high_s && pwm) phase_next = LS_RELEASE;
                else if (gh_high_s) phase_next = LS_ENGAGE;
            LS_ENGAGE:
                if (pwm) phase_next = LS_RELEASE;
                else if (gh_high_s && (gl_above_s || (neg_seen && !sw_neg_s) || timeout))
                    phase_next = IDLE_LOW;
            default:
                phase_next = TIE_DOWN;
        endcase
    end

    // Phase register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= TIE_DOWN;
            count     <= '0;
            fast_q    <= 1'b0;
            neg_armed <= 1'b0;
            neg_seen  <= 1'b0;
        end else begin
            phase <= phase_next;
            count <= (phase_next != phase) ? '0 : count + 4'd1;

            if (phase_next == LS_RELEASE && phase != LS_RELEASE) begin
                fast_q    <= fast;
                neg_armed <= ~sw_neg_s;
            end

            if (phase != LS_ENGAGE) neg_seen <= 1'b0;
            else if (sw_neg_s) neg_seen <= 1'b1;
        end
    end

    // Codes for this period
    logic [4:0] pre_code, norm1_code, lift_code, norm2_code, norm3_code;
    logic [4:0] preoff_code, norm4_code, norm5_code, norm6_code;

    assign pre_code    = fast_q ? PRE_CODE_FAST : PRE_CODE_SLOW;
    assign norm1_code  = fast_q ? NORM1_FAST : NORM1_SLOW;
    assign lift_code   = fast_q ? LIFT_FAST : LIFT_SLOW;
    assign norm2_code  = fast_q ? NORM2_FAST : NORM2_SLOW;
    assign norm3_code  = fast_q ? NORM3_FAST : NORM3_SLOW;
    assign preoff_code = fast_q ? PREOFF_FAST : PREOFF_SLOW;
    assign norm4_code  = fast_q ? NORM4_FAST : NORM4_SLOW;
    assign norm5_code  = fast_q ? NORM5_FAST : NORM5_SLOW;
    assign norm6_code  = fast_q ? NORM6_FAST : NORM6_SLOW;

    // Rising edge enables
    logic charge_start, charge_lift, charge_mid, charge_high, lifted;

    // A lift flag left from a timed-out phase must not count, so it is gated by rising too
    assign lifted       = lift & rising;
    assign charge_start = past_ls_off & ~lifted & ~past_mid_up;
    assign charge_lift  = past_ls_off & lifted & ~past_mid_up;
    assign charge_mid   = past_mid_up & ~past_high_up & ~past_top_up;
    assign charge_high  = past_high_up | past_top_up;

    assign pre_on    = (charge_start | charge_lift) ? pre_code : 5'd0;
    assign norm_on   = ({5{charge_start}} & norm1_code)
                     | ({5{charge_lift}} & lift_code)
                     | ({5{charge_mid}} & norm2_code)
                     | ({5{charge_high}} & norm3_code);
    assign hs_tie_on = past_top_up;

    // Falling edge enables
    assign pre_off     = in_pre_dis ? preoff_code : 5'd0;
    assign pre_dump    = past_mid_down;
    assign norm_off    = ({5{in_pre_dis & ~mid_down}} & norm4_code)
                       | ({5{past_mid_down & ~past_low_down}} & norm5_code)
                       | ({5{past_low_down}} & norm6_code);
    assign hs_pre_arm  = in_tie_up | falling;
    assign hs_norm_arm = in_tie_up | falling;
    assign hs_tie_off  = phase[0] | phase[7] | phase[8] | (in_release & ~ls_off) | past_neg_down;

    // Low side
    assign ls_tie_on   = phase[0];
    // A PWM low in release can reach engage after ls_off has let the
    // pre-charge pull GH for a cycle or two, so the slow GL charge also waits
    // for the raw gh_high to avoid shoot-through.
    assign ls_slow_on  = phase[8] & gh_high;
    assign ls_slow_off = in_release & ~ls_off;
    assign ls_hold     = past_ls_off | falling | in_tie_down;
    assign mid_fast    = fast_q;

endmodule


// Set-reset flag. The set acts at once and wins over the clocked clear.
// It has no asynchronous reset because read_slang takes only one asynchronous
// load a flop. Every flag is gated by its phases, so clearing it on the first
// clock edge in reset is enough.
module sequencer_flag (
    input  logic clk,
    input  logic set,
    input  logic clear,
    output logic flag
);

    always_ff @(posedge clk or posedge set) begin
        if (set) flag <= 1'b1;
        else if (clear) flag <= 1'b0;
    end

endmodule


module sequencer_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] async_in,
    output logic [WIDTH-1:0] sync_out
);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta     <= '0;
            sync_out <= '0;
        end else begin
            meta     <= async_in;
            sync_out <= meta;
        end
    end

endmodule
