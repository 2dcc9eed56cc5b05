// phase_loop: the second-order digital phase loop of the slice, on clk_word: a proportional step on
// the sign of the word's summed Alexander votes plus the integral of the summed votes, on the
// ring's DAC code, with a first-order sigma-delta that dithers the code's LSB.
//
// Loop equation (one update a word; v[n] = number of up votes - number of dn votes of word n,
// -16 .. 16, up meaning the clock is late; i and y hold LSB with FB fractional bits):
//     i[n+1] = sat( i[n] + KI * v[n] + KS * sweep[n] + KS_FINE * fine[n] - KB * back[n] )
//                                                                       integral path, sweeps
//     y[n+1] = i[n+1] + KP * sign(v[n]) + KPR * probe[n]               + proportional step
// (KP_SWEEP in place of KP while coarse is 1; probe = -1, 0, +1 from lock_detect's check)
//     code[n+1] = sat( floor(y[n+1] + e[n]) ),  e[n+1] = frac(y[n+1] + e[n])   sigma-delta
// so the mean of code over words is y to 2^-FB LSB, and each word's code is within one LSB of y.
// The code LSB is about 0.2 % of the ring's frequency near 4 GHz (0.19 to 0.23 %: ring.sp); a CDR's integral path needs
// steps of a few ppm. The DAC keeps its 8 bits and the loop carries FB fractional bits, whose
// value the sigma-delta turns into the share of words at the next code: one code LSB held for a
// 2 ns word moves the sampling phase by about 0.03 UI (16 UI x 0.2 %), and the first-order sigma-delta's phase
// error stays under that. sat() holds i within 0 .. 256 - 2^-FB and code within 0 .. 255.
// Latency: the votes of the word read at a rising clk edge set the code presented after that
// same edge (one word from vote to code).
//
// Ports (sampled and changed on the rising edge of clk):
//   preset, preset_f  hand-over: i = preset_f (LSB * 2^FB, the frequency loop's register),
//                     sigma-delta residue cleared; code = floor(preset_f)
//   active   the votes drive the loop (KI and KP terms); 0: i and code hold
//   probe_dn, probe_up  add -KPR or +KPR to y (the lock check's offset)
//   sweep    add KS to i every word (the coarse acquisition sweep upwards)
//   fine     add KS_FINE to i every word (the fine sweep)
//   coarse   use the coarse sweep's proportional step KP_SWEEP in place of KP
//   back     subtract KB from i once (the back-off after a coarse catch)
//   hold     the integral holds (no K_I term): the lock check, whose offset only the
//            proportional path must answer
//   steep    every gain halved (K_I, K_S, K_S,fine, K_B, K_P, K_P,sweep, K_PR; each as the
//            integer half of its parameter): cdr_ctrl's gain schedule, the integral's code in the
//            lowest eighth of a band, where the ring's code step is about twice the mid-band's
//   v        summed votes of the word (votes a word, two's complement, -16 .. 16)
//   code     DAC code (LSB) while the phase loop has control
//   i_code   floor(i), the integral path's code (LSB)
//   i_top    i is at its top (the sweep can go no further)
//
// Parameters (datasheet names): FB fractional bits; KP proportional step (LSB * 2^FB, K_P);
//   KP_SWEEP the proportional step of the coarse sweep (K_P,sweep); KPR the check's offset (K_PR);
//   KS_FINE the fine sweep (LSB * 2^FB a word, K_S,fine); KB the back-off (LSB * 2^FB, K_B);
//   KI integral gain (LSB * 2^FB per vote, K_I); KS sweep rate (LSB * 2^FB per word, K_S).
// Reset values (rst_n low, asynchronous): i 0, e 0, code 0.
module phase_loop #(
    parameter int FB = 8,
    parameter int KP = 256,
    parameter int KP_SWEEP = 512,
    parameter int KPR = 192,
    parameter int KI = 2,
    parameter int KS = 64,
    parameter int KS_FINE = 16,
    parameter int KB = 1024
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              preset,
    input  logic [8+FB-1:0]   preset_f,
    input  logic              active,
    input  logic              sweep,
    input  logic              fine,
    input  logic              coarse,
    input  logic              back,
    input  logic              hold,
    input  logic              probe_dn,
    input  logic              probe_up,
    input  logic              steep,
    input  logic signed [5:0] v,
    output logic [7:0]        code,
    output logic [7:0]        i_code,
    output logic              i_top
);
    localparam int W  = 8 + FB;
    localparam int SW = W + 4;                       // signed working width
    localparam logic signed [SW-1:0] I_MAX = SW'((1 << W) - 1);

    logic [W-1:0]          i;                        // integral path, LSB * 2^FB
    logic [FB-1:0]         e;                        // sigma-delta residue
    logic signed [SW-1:0]  kv, c, pe, i_sum, y_mid, y_top, y;
    /* verilator lint_off UNUSEDSIGNAL */  // saturated to 0 .. I_MAX below: its top SW - W bits are 0 by construction, and i keeps W
    logic signed [SW-1:0]  i_next;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [SW-FB-1:0] y_int;
    logic [7:0]            code_next;

    // The equations above, arranged for a short path from v to the registers: the sweeps' and
    // back-off's constants c come from the controls alone, the proportional step and residue pe
    // from the sign of v and e, both beside the integral's sum; y is then one of i + kv + c + pe
    // (no saturation), pe (i_sum under 0) and I_MAX + pe (i_sum over I_MAX), which are the same
    // values as saturating i_sum first and adding pe after.
    always_comb begin
        kv = (active && !hold) ? SW'(steep ? KI / 2 : KI) * SW'(v) : '0;
        c  = (sweep ? SW'(steep ? KS / 2 : KS) : '0) + (fine ? SW'(steep ? KS_FINE / 2 : KS_FINE) : '0) -
             (back ? SW'(steep ? KB / 2 : KB) : '0);
        if (active && v > 0)      pe = coarse ? SW'(steep ? KP_SWEEP / 2 : KP_SWEEP) : SW'(steep ? KP / 2 : KP);
        else if (active && v < 0) pe = coarse ? -SW'(steep ? KP_SWEEP / 2 : KP_SWEEP) : -SW'(steep ? KP / 2 : KP);
        else                      pe = '0;
        if (active && probe_dn)      pe = pe - SW'(steep ? KPR / 2 : KPR);
        else if (active && probe_up) pe = pe + SW'(steep ? KPR / 2 : KPR);
        pe    = pe + $signed({{(SW-FB){1'b0}}, e});
        i_sum = $signed({{(SW-W){1'b0}}, i}) + kv + c;
        y_mid = $signed({{(SW-W){1'b0}}, i}) + kv + c + pe;
        y_top = I_MAX + pe;
        if (i_sum < 0) begin
            i_next = '0;
            y      = pe;
        end else if (i_sum > I_MAX) begin
            i_next = I_MAX;
            y      = y_top;
        end else begin
            i_next = i_sum;
            y      = y_mid;
        end
        y_int = y[SW-1:FB];                          // floor(y / 2^FB), arithmetic
        if (y_int < 0)         code_next = 8'd0;
        else if (y_int > 255)  code_next = 8'd255;
        else                   code_next = y_int[7:0];
    end

    assign i_code = i[W-1:FB];
    assign i_top  = (i == W'((1 << W) - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            i    <= '0;
            e    <= '0;
            code <= 8'd0;
        end else if (preset) begin
            i    <= preset_f;
            e    <= '0;
            code <= preset_f[W-1:FB];
        end else if (active || sweep || fine || back) begin
            i    <= i_next[W-1:0];
            e    <= y[FB-1:0];
            code <= code_next;
        end
    end
endmodule
