// freq_loop: the frequency loop of the slice: integrates the frequency detector's word flags into
// the ring's DAC code while the detector has control, on clk_word.
//
// Loop equation (one step a word, while active; f holds the code with FB fractional bits):
//     f[n+1] = sat( f[n] + KF_UP * fd_up[n] - KF_DN * fd_dn[n] * (1 - fd_up[n]) ),  code = floor(f)
// i.e. +KF_UP for a word with an up flag, -KF_DN for a word with a dn flag and no up flag (an up
// flag sets the detector's SW latch, after which its dn flags are masked: the up is the newer
// news), nothing for a word with neither. sat() holds f within 0 .. 256 - 2^-FB.
// Saturation: a flag that would carry f past an end counts as a push; N_SAT_UP pushes at the
// top or N_SAT_DN at the bottom, in a row (a flag the other way restarts the count), give one
// word of sat_up or sat_dn: the band selector's cue to change band or to fail. Up flags mean
// that the data are faster than the clock by the detector's dead zone or more, so two of them
// at the top suffice (they come seldom near the dead zone: with 8, a band's top 11 % under the
// data rate waited long enough for the frequency lock to hand over there; the link model on the
// synthetic three-band table). dn flags come from '11' runs at any rate until the first up sets
// SW, so dn pushes at the bottom say only that no up has come yet: N_SAT_DN words give the up
// flags, rare just beyond the dead zone, time to come. They are also rare where the clock sits
// near a simple ratio to the data: the two-band ring's band 0 bottom at ff was 3.1995 GHz, 2.5004
// bits a clock period, so the lone bits drift past fd_faster's windows by 1 UI in about 400 words,
// and the model saw no up in the first 100 words from there at -300 ppm; 512 words let the drift
// cover more than a UI. cdr_ctrl sets 256 (its header): a descent from band 2's top to a rate in
// band 0 waits at two bottoms, and 512 words at each cost 4 Gb/s the 2000 words; 256 is still
// more than twice the 100 words seen.
//
// Nudge (the quiet clock's probe, lock_detect's nudge): while nudge is 1 the code shown is one
// K_F,nudge above f, held at 255,
//     code[n] = floor( min(f[n] + KF_NUDGE * nudge[n], 256 - 2^-FB) ),
// and f itself is left alone: an up that comes at the nudged code steps f by KF_UP as any up
// does (the nudge ends with the quiet run that it probes), and the code handed to the phase loop
// (f) is the one that the flags set, whether the nudge answered or not. Why, and when nudge is
// 1: lock_detect's header (the frequency lock).
//
// Ports (sampled and changed on the rising edge of clk):
//   preset, preset_code  load f = preset_code (LSB) with zero fraction; clears the push counts
//   active   the frequency detector has control (freq_loop holds f while 0)
//   fd_up, fd_dn  the detector's flags of the word (at least one pulse in the word before)
//   nudge    show the code KF_NUDGE above f (lock_detect: a quiet run after an up); f is not changed
//   code     floor(f + KF_NUDGE nudge), held at 255: the DAC code (LSB) while the frequency loop has
//            control
//   f        the whole register, code * 2^FB + fraction (LSB * 2^FB), handed to the phase loop
//   sat_up, sat_dn  one word each time N_SAT_UP (N_SAT_DN) pushes have been counted at the top
//                   (bottom) end
//
// Parameters: FB fractional bits; KF_UP, KF_DN steps a flagged word (LSB * 2^FB, datasheet
//   K_F,up and K_F,dn: dn flags come in nearly every word while the clock is fast, up flags
//   more seldom the nearer the clock is to the dead zone);
//   N_SAT_UP, N_SAT_DN pushes at the top and at the bottom before a saturation pulse (words);
//   KF_NUDGE the nudge (LSB * 2^FB, datasheet K_F,nudge; 1 .. KF_UP: no more than an up's own step,
//   so that the probe never moves the clock further than the flags would).
// Range checks (elaboration errors): FB 1 .. 16; KF_UP, KF_DN 1 .. 255 * 2^FB; KF_NUDGE 1 .. KF_UP;
//   N_SAT_UP, N_SAT_DN at least 1.
// Reset values (rst_n low, asynchronous): f 0 (code 0), push counts 0, sat_up 0, sat_dn 0.
module freq_loop #(
    parameter int FB    = 8,
    parameter int KF_UP = 2048,
    parameter int KF_DN = 512,
    parameter int N_SAT_UP = 2,
    parameter int N_SAT_DN = 512,
    parameter int KF_NUDGE = 512
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              preset,
    input  logic [7:0]        preset_code,
    input  logic              active,
    input  logic              fd_up,
    input  logic              fd_dn,
    input  logic              nudge,
    output logic [7:0]        code,
    output logic [8+FB-1:0]   f,
    output logic              sat_up,
    output logic              sat_dn
);
    localparam int W = 8 + FB;
    localparam logic [W:0] F_MAX = (W + 1)'((1 << W) - 1);
    localparam int CW = $clog2((N_SAT_UP > N_SAT_DN ? N_SAT_UP : N_SAT_DN) + 1);

    logic [CW-1:0] push_up, push_dn;
    logic [W:0]    up_sum;      // f + KF, one bit wider
    logic [W:0]    shown;       // f + KF_NUDGE nudge, one bit wider
    logic          push_up_now, push_dn_now;

    if (FB < 1 || FB > 16) begin : g_bad_fb
        $error("freq_loop: FB must lie in 1 .. 16");
    end
    if (KF_UP < 1 || KF_UP > 255 * (1 << FB) || KF_DN < 1 || KF_DN > 255 * (1 << FB)) begin : g_bad_kf
        $error("freq_loop: KF_UP and KF_DN must lie in 1 .. 255 * 2^FB");
    end
    if (KF_NUDGE < 1 || KF_NUDGE > KF_UP) begin : g_bad_nudge
        $error("freq_loop: KF_NUDGE must lie in 1 .. KF_UP");
    end
    if (N_SAT_UP < 1 || N_SAT_DN < 1) begin : g_bad_sat
        $error("freq_loop: N_SAT_UP and N_SAT_DN must be at least 1");
    end

    assign up_sum      = {1'b0, f} + (W + 1)'(KF_UP);
    assign push_up_now = active && fd_up && (up_sum > F_MAX);
    assign push_dn_now = active && fd_dn && !fd_up && ({1'b0, f} < (W + 1)'(KF_DN));
    assign shown       = {1'b0, f} + (nudge ? (W + 1)'(KF_NUDGE) : '0);
    assign code        = (shown > F_MAX) ? 8'd255 : shown[W-1:FB];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            f       <= '0;
            push_up <= '0;
            push_dn <= '0;
            sat_up  <= 1'b0;
            sat_dn  <= 1'b0;
        end else begin
            sat_up <= 1'b0;
            sat_dn <= 1'b0;
            if (preset) begin
                f       <= {preset_code, {FB{1'b0}}};
                push_up <= '0;
                push_dn <= '0;
            end else if (active) begin
                if (fd_up) begin
                    f <= push_up_now ? F_MAX[W-1:0] : up_sum[W-1:0];
                    push_dn <= '0;
                    if (push_up_now) begin
                        if (push_up == CW'(N_SAT_UP - 1)) begin
                            sat_up  <= 1'b1;
                            push_up <= '0;
                        end else begin
                            push_up <= push_up + 1'b1;
                        end
                    end
                end else if (fd_dn) begin
                    f <= push_dn_now ? '0 : f - W'(KF_DN);
                    push_up <= '0;
                    if (push_dn_now) begin
                        if (push_dn == CW'(N_SAT_DN - 1)) begin
                            sat_dn  <= 1'b1;
                            push_dn <= '0;
                        end else begin
                            push_dn <= push_dn + 1'b1;
                        end
                    end
                end
            end
        end
    end
endmodule
