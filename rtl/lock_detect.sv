// lock_detect: the slice's lock detection, on clk_word: the frequency lock of the detector (Tho,
// Son, Kang, "A 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data Recovery Circuit With
// Bidirectional Frequency Detector", IEICE Electronics Express, 2017, section 2.3, Fig. 9), the
// catch of the phase loop during the sweep, the lock check that proves a phase lock, and the
// watch over a held lock.
//
// What it does, and the equation of each part:
// - Frequency lock (while fd_run): counts words with neither fd_up nor fd_dn; any flag resets
//   the count to zero (as the paper's counter is reset by UP or DN). flock = 1 once the count
//   reaches N_FLOCK words: no up flag for that long (the detector's dn flags are masked after the
//   first up). The up flags thin out towards the detector's dead zone and come in bursts, with
//   gaps of up to some tens of words at 10 to 30 % slow (the link model), so the count is reached
//   with the clock slow by the dead zone or more: cdr_ctrl's header gives the measured range. 32
//   words in place of 16 keep the hand-over within about 15 % slow.
// - Nudge (while fd_run, once armed: an up has come in this run of the frequency loop): the quiet
//   count cannot tell a clock in the detector's dead zone from one parked at a silent period far
//   below the rate, so part-way it moves the clock and asks again:
//       nudge[n] = armed[n] * (q[n] >= N_NUDGE),   q the flag-free words in a row (above),
//   and freq_loop shows its code K_F,nudge (2 LSB) above f while nudge is 1; a flag ends the
//   quiet run and the nudge with it, and the count goes on to N_FLOCK at the nudged code, so a
//   clock that stays quiet hands over after the same N_FLOCK words, with f as the flags left it.
//   Why: with a fixed clock of period T = (p/q) UI the data's edges fall against the clock's on a
//   lattice of spacing UI/q, and at some of its points no lone bit fits either of fd_faster's
//   windows: such a period is silent (doc/notes/fd-reach.md: 9/4, 7/3, 12/5, 5/2, 8/3 and 3 UI,
//   17 to 65 % of phases silent for 32 words at 8 Gb/s, the model at ss 100 C). A clock off the
//   period by a fraction d moves the edges against it by 8 d T a word (8 cki periods a word), so
//   it stays silent for N words only while 8 N |d| T is under the silent part s of the spacing:
//   |d| < s / (8 N T), about +-400 ppm for 32 words at 3 UI (s about 0.3 UI). A clock quiet for
//   N1 = N_NUDGE words lies within s / (8 N1 T) of such a period; nudged by D it stays silent for
//   the N2 = N_FLOCK - N_NUDGE - 3 words that the nudged code answers (2 words of the loop's
//   latency, 1 of the flags') only if it still lies within s / (8 N2 T), so the nudge moves every
//   parked clock off its period when
//       D > (s / (8 T)) (1 / N1 + 1 / N2),
//   1743 ppm at 3 UI (s 0.3 UI, N1 16, N2 13), 1460 at 5/2 UI (s about 0.21 UI), 1260 at 9/4 and
//   1140 at 7/3. One LSB is 886 to 3940 ppm at ss 100 C and 886 to 7154 ppm over the five
//   points (tt, ss, ff, ff 0 C, ss 100 C; the ring tables of the model bench in .ci/run on
//   ffdbd28; the smallest at code 254 of each band): too small in the upper part of a band; two
//   LSB are 1772 ppm or more at every code of every point. The silent periods lie 2.9 %
//   apart or more, and 2 LSB are at most 1.4 %, so the nudge does not land on the next one. A
//   parked clock so flags within a few words of the nudge (the model: 4 to 8 words after a +-1
//   LSB move at 3 UI, 2726 ppm). A clock within the dead zone takes no lone bit at any phase; the
//   nudge takes it towards the rate (the last up said the data were faster), deeper into the zone
//   or past the rate, where the dn flags stay masked by SW: it stays quiet and hands over as
//   without the nudge. The rule so reads no window: a wider dead zone (a redrawn window) only
//   makes a clock within it quieter, and the silent part s enters only through the bound above
//   (2 LSB hold it at 3 UI for s up to 0.41 UI at 1772 ppm). N_NUDGE = 16, about half of
//   N_FLOCK less the latency: 1 / N1 + 1 / N2 is least with N1 and N2 equal. 0 turns the nudge off.
// - Vote sums (while ph_run): true boxcar sums of the summed votes v over the last 2^LK and the
//   last 2^LKF words (LKF >= LK), from a shift register of the last 2^LKF words' v:
//       a[n+1]  = a[n]  + v[n] - v[n - 2^LK],    af[n+1] = af[n] + v[n] - v[n - 2^LKF]
//   so a = 2^LK times the mean of the last 2^LK words' votes exactly, in both signs (the earlier
//   leak a - a >>> LK rounded towards minus infinity: at a steady -3 votes a word a stalled at -17
//   and af at -65, short of their thresholds, while +3 would have reached them). Cleared, the
//   register with them, while ph_run is 0 or by avg_clear (the words before then count as 0).
//   catch = (a <= -T_CATCH * 2^LK): over the last 2^LK words the votes pulled the clock down by
//   T_CATCH votes a word or more on the mean (a steady -T_CATCH catches 2^LK words after the
//   clear, a steady -(T_CATCH + 1) sooner; +T_CATCH never): the loop holds the phase against
//   the upward sweep. T_CATCH = 3 (cdr_ctrl's, and the default here). It was 4 while the link
//   model put ckq a fixed 63 ps after cki at any clock: with the clock slow the edge samplers
//   then sat short of the middle between the data samplers and a slipping loop's votes leaned
//   down, 0.5 to 2.4 votes a word at 8 Gb/s and 4 of about 7.5 at 4 Gb/s, so that 3 caught by
//   chance on the way up (doc/notes/logic-vote-sums.md). With ckq a quarter period after cki (the
//   ring's own quadrature), a slipping loop's votes cancel, and a pass of the data rate holds the
//   phase for only about K_P,sweep / K_S = 8 words, over which the votes average about 3.5 down:
//   4 missed that pass at 5 to 7 Gb/s (the sweep topped its band), 3 catches it
//   (doc/notes/logic-any-rate.md). The fine sweep's catch reads the
//   longer sum the same way: catch_fine = (af <= -T_CATCH_F * 2^LKF). A loop that holds the phase
//   against the fine sweep
//   must pull its integral down by K_S,fine a word, K_S,fine / K_I = 8 votes a word for as long
//   as it holds; a loop that slips within about 1 % of the data rate (a slip every 6 to 20 words)
//   gives its votes in runs of a few words each way: a run against the sweep reaches the 8-word
//   sum's threshold by chance, but over 32 words the runs average to about 1 to 2 votes a
//   word down, short of T_CATCH_F (doc/notes/logic-fine-catch.md).
// - Dead input (while dead_run): counts words in a row with no vote bit (no up and no dn in the
//   word: live 0) and no frequency flag; any of them restarts the count. dead = 1 once the count
//   reaches N_DEAD: the data have stopped (cdr_ctrl drops lock and waits for them). With data on
//   the line every transition gives a vote, whatever the clock does (the Alexander detector
//   votes early or late on each pair of unequal data samples), so the longest word run with no
//   vote is set by the longest run of equal bits: PRBS7's is 7 bits (under half a word) and
//   PRBS31's 31 bits, which holds at most two whole words with no transition even with the clock
//   25 % fast of the data (a word of 16 samples then spans 12.8 bits), so at most three words in
//   a row with no vote; N_DEAD = 64 words (128 ns) is over 20 times that, and far shorter than
//   any restart of the acquisition (the band selection alone waits 48 words a band).
// - Settling (while settle_run): counts words; settled = 1 at N_SETTLE words.
// - Reversals (while lock_run): r counts the words whose vote sign (of a non-zero v) differs
//   from that of the last word with a non-zero v, in blocks of W_REV words. A held lock
//   reverses every few words (the bang-bang loop's own cycle); a loop that slips through the
//   data turns its votes over with every half unit interval of phase, several times faster.
//   r >= T_REV at the end of a block starts a lock check at once. T_REV = 28 in 64 words (0.44
//   a word): a held lock on the model at tt turned over 0.22 to 0.35 times a word with the
//   sampler and front end of its present sizes, and at 24 a run of reversals started checks in a
//   held lock that failed twice and dropped it (warm start at band 0 code 0, tt); a slipping
//   loop turns over 0.45 to 0.7 times a word.
// - Lock check (started by check_go, every N_CHECK words of lock_run, or by the reversals):
//   four phases of W_CHECK
//   words, probe = -1, 0, +1, 0 (the phase loop adds probe * K_PR to its code: a deliberate
//   frequency offset, down and then up), with the phase loop's integral held (check_busy), so
//   that only its proportional path answers. A loop that holds the phase against an offset of
//   K_PR must step against it, sign(v) = +1 in a share (1 + K_PR/K_P)/2 of the words, whatever
//   the size of its votes (which the eye's noise sets): with s = sign(v) and s_dn, s_up the
//   sums of s over the -1 and the +1 phase, the check passes when s_dn >= T_CHECK and
//   s_up <= -T_CHECK. A loop that slips through the data does not answer: its steps average
//   out whatever the clock does. check_done is 1 for the word after the last phase, with
//   check_ok the result.
// - Lost lock (while lock_run): ref = the integral code at the word lock_run rose; lost = 1 when
//   the integral code leaves ref +- M_LOST LSB, when |a| stays at or above T_LOST * 2^LK for
//   N_LOST words in a row (the votes keep pushing one way, the mean of the last 2^LK words at
//   T_LOST votes a word or more either way: the loop does not keep up), when a block of W_REV
//   words (the reversals' blocks) holds T_HARM words or more with one_side (below), or when
//   two checks in a row fail in lock (a check started in lock that fails starts another at
//   once; one that passes clears the strike).
//
// - Harmonic (one_side: the word's votes all at even or all at odd bit positions, cdr_ctrl):
//   with the clock at twice the data's rate each bit is sampled twice and every transition falls
//   between the same two of a pair of samples, so every word with votes is one-sided; at the
//   data's rate a word of PRBS with n transitions is one-sided with probability 2^(1-n), about
//   2 % of words. A lock check with 2 T_HARM one-sided words or more of its 4 W_CHECK fails,
//   whatever its offsets' answers, and a block of W_REV words of lock with T_HARM or more is
//   lost lock. T_HARM = 16 of 64 (a quarter; about 1.3 expected at the data's rate).
//
// Ports (sampled and changed on the rising edge of clk):
//   fd_run, fd_up, fd_dn   count flag-free words (fd_run 0 clears the count)
//   armed                  an up has come in this run of the frequency loop (cdr_ctrl's up_seen)
//   nudge                  N_NUDGE flag-free words in a row or more while armed (a level; above)
//   ph_run, v              run the vote sums (v: votes a word, -16 .. 16)
//   avg_clear              clear both vote sums (after a back-off of the sweep)
//   dead_run, live         count words with no vote and no flag (live 0; dead_run 0 clears)
//   settle_run             count settling words (0 clears)
//   check_go               1 for one word: start a lock check (ignored while one runs)
//   lock_run, i_code       watch the held lock; i_code the phase loop's integral code (LSB)
//   one_side               the word's votes sit at one parity of bit positions only (harmonic)
//   flock, catch, catch_fine, settled, lost, dead   as above (levels)
//   probe_dn, probe_up     the check's offset of this word (-1: probe_dn, +1: probe_up)
//   check_busy, check_done, check_ok   a check runs / has just ended / passed
//
// Parameters: N_FLOCK words; N_NUDGE words (0: no nudge; else 1 .. N_FLOCK - 4, so that at
//   least one word of the nudged code's answer comes before the count ends); LK (sum over 2^LK words); T_CATCH votes a word; LKF (>= LK) and
//   T_CATCH_F the same for the fine sweep's catch; N_DEAD words; N_SETTLE words;
//   W_CHECK words a phase (a power of two); T_CHECK steps (a sum over one phase); N_CHECK words
//   (0: no periodic check); N_CHECK words between checks in lock;
//   W_REV words a block (a power of two); T_REV reversals a block; M_LOST LSB; T_LOST votes a
//   word; N_LOST words; T_HARM one-sided words a block (2 T_HARM a check; 2 T_HARM must be under
//   4 W_CHECK and T_HARM under W_REV, the widths of their counts: T_HARM = 64 with W_CHECK = 32
//   wraps 2 T_HARM to 0 and fails every check).
// Range checks (elaboration errors): N_FLOCK at least 1; N_NUDGE 0 or 1 .. N_FLOCK - 4.
// Reset values (rst_n low, asynchronous): every count 0 (the one-sided counts too), harm 0, a 0,
// af 0, the vote register 0, ref 0;
// every output 0.
module lock_detect #(
    parameter int N_FLOCK  = 32,
    parameter int N_NUDGE  = 16,
    parameter int LK       = 3,
    parameter int T_CATCH  = 3,
    parameter int LKF      = 5,
    parameter int T_CATCH_F = 3,
    parameter int N_DEAD   = 64,
    parameter int N_SETTLE = 32,
    parameter int W_CHECK  = 32,
    parameter int T_CHECK  = 12,
    parameter int N_CHECK  = 0,
    parameter int W_REV    = 64,
    parameter int T_REV    = 28,
    parameter int M_LOST   = 12,
    parameter int T_LOST   = 6,
    parameter int N_LOST   = 64,
    parameter int T_HARM   = 16
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              fd_run,
    input  logic              fd_up,
    input  logic              fd_dn,
    input  logic              armed,
    input  logic              ph_run,
    input  logic signed [5:0] v,
    input  logic              avg_clear,
    input  logic              dead_run,
    input  logic              live,
    input  logic              settle_run,
    input  logic              check_go,
    input  logic              lock_run,
    input  logic [7:0]        i_code,
    input  logic              one_side,
    output logic              flock,
    output logic              nudge,
    output logic              catch,
    output logic              catch_fine,
    output logic              settled,
    output logic              lost,
    output logic              dead,
    output logic              probe_dn,
    output logic              probe_up,
    output logic              check_busy,
    output logic              check_done,
    output logic              check_ok
);
    localparam int AW  = LK + 7;                          // |a| <= 16 * 2^LK, signed
    localparam int AFW = LKF + 7;                         // |af| <= 16 * 2^LKF, signed
    localparam int NH  = 1 << LKF;                        // words of v held (the longer sum's)
    localparam int DW  = $clog2(N_DEAD + 1);
    localparam int FW  = $clog2(N_FLOCK + 1);
    localparam int SCW = $clog2(N_SETTLE + 1);
    localparam int LW  = $clog2(N_LOST + 1);
    localparam int WL  = $clog2(W_CHECK);                 // W_CHECK = 2^WL words a phase
    localparam int KW  = WL + 2;
    localparam int PW  = $clog2(N_CHECK + 2);              // at least one bit (N_CHECK = 0: none)
    localparam int RL  = $clog2(W_REV);                   // W_REV = 2^RL words a block
    localparam logic signed [AW-1:0] A_CATCH = AW'(T_CATCH << LK);
    localparam logic signed [AFW-1:0] A_CATCH_F = AFW'(T_CATCH_F << LKF);
    localparam int SUW = $clog2(W_CHECK + 1) + 1;        // |s_dn|, |s_up| <= W_CHECK, signed
    localparam logic signed [SUW-1:0] S_CHECK = SUW'(T_CHECK);
    localparam logic signed [AW-1:0] A_LOST  = AW'(T_LOST << LK);
    localparam logic signed [9:0]    D_LOST  = 10'(M_LOST);

    logic [FW-1:0]        quiet;      // flag-free words in a row
    logic signed [AW-1:0] a;          // vote sum over the last 2^LK words
    logic signed [AFW-1:0] af;        // the fine sweep's vote sum (2^LKF words)
    logic signed [5:0]    hist [NH];  // v of the last 2^LKF words, hist[0] the newest
    logic [DW-1:0]        dcount;     // words in a row with no vote and no flag
    logic [SCW-1:0]       settle;
    logic [LW-1:0]        pushing;    // words in a row with |a| >= T_LOST * 2^LK
    logic [7:0]           ref_code;
    logic                 watching;   // ref_code holds the code at lock
    logic signed [9:0]    drift;
    logic [KW-1:0]        k;          // words of the running check, 0 .. 4 W_CHECK - 1
    logic signed [SUW-1:0] s_dn, s_up;        // sums of s over the -1 and the +1 phase
    logic signed [1:0]    sg;                 // s = sign(v)
    logic [PW-1:0]        since;      // words of lock since the last check
    logic                 start_check;
    logic [1:0]           ph;         // phase of the running check
    logic [RL-1:0]        rw;         // word of the reversal block
    logic [RL:0]          r;          // reversals in the block
    logic                 last_pos;   // the sign of the last non-zero v was positive
    logic                 rev_go;     // the block just ended with T_REV reversals or more
    logic                 strike;     // the last check in lock failed
    logic                 recheck;    // start the second check
    logic [KW-1:0]        h_chk;      // one-sided words of the running check
    logic [RL:0]          h_blk;      // one-sided words of the present reversal block
    logic                 harm;       // the last block held T_HARM one-sided words or more

    if (N_FLOCK < 1) begin : g_bad_flock
        $error("lock_detect: N_FLOCK must be at least 1");
    end
    if (N_NUDGE != 0 && (N_NUDGE < 1 || N_NUDGE > N_FLOCK - 4)) begin : g_bad_nudge
        $error("lock_detect: N_NUDGE must be 0 (no nudge) or lie in 1 .. N_FLOCK - 4");
    end

    assign sg      = (v > 0) ? 2'sd1 : (v < 0) ? -2'sd1 : 2'sd0;
    assign flock   = (quiet == FW'(N_FLOCK));
    assign nudge   = (N_NUDGE > 0) && armed && (quiet >= FW'(N_NUDGE));
    assign catch   = (a <= -A_CATCH);
    assign catch_fine = (af <= -A_CATCH_F);
    assign settled = (settle == SCW'(N_SETTLE));
    assign dead    = (dcount == DW'(N_DEAD));
    assign drift   = $signed({2'b00, i_code}) - $signed({2'b00, ref_code});
    assign ph      = k[KW-1:WL];
    assign probe_dn = check_busy && ph == 2'd0;
    assign probe_up = check_busy && ph == 2'd2;
    assign start_check = !check_busy && (check_go || (lock_run && watching &&
                                          ((N_CHECK > 0 && since == PW'(N_CHECK)) || rev_go ||
                                           recheck)));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            quiet      <= '0;
            a          <= '0;
            af         <= '0;
            for (int j = 0; j < NH; j++) hist[j] <= '0;
            dcount     <= '0;
            settle     <= '0;
            pushing    <= '0;
            ref_code   <= 8'd0;
            watching   <= 1'b0;
            lost       <= 1'b0;
            k          <= '0;
            s_dn       <= '0;
            s_up       <= '0;
            since      <= '0;
            check_busy <= 1'b0;
            check_done <= 1'b0;
            check_ok   <= 1'b0;
            rw         <= '0;
            r          <= '0;
            last_pos   <= 1'b0;
            rev_go     <= 1'b0;
            strike     <= 1'b0;
            recheck    <= 1'b0;
            h_chk      <= '0;
            h_blk      <= '0;
            harm       <= 1'b0;
        end else begin
            // reversals of the vote sign, in blocks of W_REV words
            rev_go <= 1'b0;
            harm   <= 1'b0;
            if (!lock_run) begin
                rw    <= '0;
                r     <= '0;
                h_blk <= '0;
            end else begin
                rw <= rw + 1'b1;
                if (rw == {RL{1'b1}}) begin
                    rev_go <= (r >= (RL + 1)'(T_REV));
                    harm   <= (h_blk >= (RL + 1)'(T_HARM));
                    r      <= '0;
                    h_blk  <= '0;
                end else begin
                    if (v != 0 && (v > 0) != last_pos) r <= r + 1'b1;
                    if (one_side) h_blk <= h_blk + 1'b1;
                end
            end
            if (v != 0) last_pos <= (v > 0);
            // frequency lock: flag-free words in a row
            if (!fd_run || fd_up || fd_dn) quiet <= '0;
            else if (!flock)               quiet <= quiet + 1'b1;
            // dead input: words with no vote and no flag
            if (!dead_run || live) dcount <= '0;
            else if (!dead)        dcount <= dcount + 1'b1;
            // vote sums over the last 2^LK and 2^LKF words
            if (!ph_run || avg_clear) begin
                a  <= '0;
                af <= '0;
                for (int j = 0; j < NH; j++) hist[j] <= '0;
            end else begin
                a  <= a + AW'(v) - AW'(hist[(1 << LK) - 1]);
                af <= af + AFW'(v) - AFW'(hist[NH - 1]);
                hist[0] <= v;
                for (int j = 1; j < NH; j++) hist[j] <= hist[j - 1];
            end
            // settling
            if (!settle_run)   settle <= '0;
            else if (!settled) settle <= settle + 1'b1;
            // lock check
            check_done <= 1'b0;
            if (!ph_run) begin
                check_busy <= 1'b0;
                k          <= '0;
            end else if (start_check) begin
                check_busy <= 1'b1;
                k          <= '0;
                s_dn       <= '0;
                s_up       <= '0;
                h_chk      <= '0;
            end else if (check_busy) begin
                if (ph == 2'd0) s_dn <= s_dn + SUW'(sg);
                if (ph == 2'd2) s_up <= s_up + SUW'(sg);
                if (one_side && h_chk != {KW{1'b1}}) h_chk <= h_chk + 1'b1;
                if (k == {KW{1'b1}}) begin
                    check_busy <= 1'b0;
                    check_done <= 1'b1;
                    check_ok   <= (s_dn >= S_CHECK) && (s_up <= -S_CHECK) && (h_chk < KW'(2 * T_HARM));
                end else begin
                    k <= k + 1'b1;
                end
            end
            // lost lock
            recheck <= 1'b0;
            if (!lock_run) begin
                watching <= 1'b0;
                pushing  <= '0;
                lost     <= 1'b0;
                since    <= '0;
                strike   <= 1'b0;
            end else if (!watching) begin
                watching <= 1'b1;
                ref_code <= i_code;
                since    <= '0;
            end else begin
                if (start_check)            since <= '0;
                else if (!check_busy)       since <= since + 1'b1;
                if (a >= A_LOST || a <= -A_LOST) begin
                    if (pushing != LW'(N_LOST)) pushing <= pushing + 1'b1;
                end else begin
                    pushing <= '0;
                end
                if (check_done) begin
                    strike  <= !check_ok;
                    recheck <= !check_ok && !strike;
                end
                if (drift > D_LOST || drift < -D_LOST || pushing == LW'(N_LOST) || harm ||
                    (check_done && !check_ok && strike))
                    lost <= 1'b1;
            end
        end
    end
endmodule
