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
// Ports (sampled and changed on the rising edge of clk):
//   preset, preset_code  load f = preset_code (LSB) with zero fraction; clears the push counts
//   active   the frequency detector has control (freq_loop holds f while 0)
//   fd_up, fd_dn  the detector's flags of the word (at least one pulse in the word before)
//   code     floor(f), the DAC code (LSB) while the frequency loop has control
//   f        the whole register, code * 2^FB + fraction (LSB * 2^FB), handed to the phase loop
//   sat_up, sat_dn  one word each time N_SAT_UP (N_SAT_DN) pushes have been counted at the top
//                   (bottom) end
//
// Parameters: FB fractional bits; KF_UP, KF_DN steps a flagged word (LSB * 2^FB, datasheet
//   K_F,up and K_F,dn: dn flags come in nearly every word while the clock is fast, up flags
//   more seldom the nearer the clock is to the dead zone);
//   N_SAT_UP, N_SAT_DN pushes at the top and at the bottom before a saturation pulse (words).
// Reset values (rst_n low, asynchronous): f 0 (code 0), push counts 0, sat_up 0, sat_dn 0.
module freq_loop #(
    parameter int FB    = 8,
    parameter int KF_UP = 2048,
    parameter int KF_DN = 512,
    parameter int N_SAT_UP = 2,
    parameter int N_SAT_DN = 512
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              preset,
    input  logic [7:0]        preset_code,
    input  logic              active,
    input  logic              fd_up,
    input  logic              fd_dn,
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
    logic          push_up_now, push_dn_now;

    assign up_sum      = {1'b0, f} + (W + 1)'(KF_UP);
    assign push_up_now = active && fd_up && (up_sum > F_MAX);
    assign push_dn_now = active && fd_dn && !fd_up && ({1'b0, f} < (W + 1)'(KF_DN));
    assign code        = f[W-1:FB];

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
