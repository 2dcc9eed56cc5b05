// band_select: the frequency band selector of the slice's three-band ring (Tho, Son, Kang, "A
// 200Mb/s ~ 3.2Gb/s Referenceless Clock and Data Recovery Circuit With Bidirectional Frequency
// Detector", IEICE Electronics Express, 2017, section 2.2, Fig. 8, extended from two bands to
// three), on clk_word.
//
// Bands: band 0 the lowest (down to 1.75 GHz, for the continuous-rate mode), band 1 the middle,
// band 2 = BAND_TOP the top (it holds 4 GHz at 8 Gb/s); each band's frequency rises with the code,
// and neighbouring bands overlap. The band is a binary code; this module never drives 3.
//
// The paper's selection, extended: the paper puts its VCO at the bottom of the upper band and
// keeps that band on an UP of the frequency detector, else takes the lower band. Here the same
// test is made on each band's bottom in turn, from the top down:
//   1. start: band 2 code 0; wait up to N_BAND words for N_UP_BAND up flags.
//   2. N_UP_BAND up flags (the data are faster than band 2's bottom by at least the detector's
//      dead zone): band 2 is kept, and the frequency loop runs from code 0 (its up flags push it
//      up). N_UP_BAND = 2: on the link model at ss 100 C a single up came at band 2's bottom with
//      the clock 3.7 % fast of 6 Gb/s's (the data under band 2), band 2 was kept, the sweep from
//      its bottom topped it without a catch, and a cold start went the same way twice (1300
//      words each; a third would have been cal_fail); a data rate in the band gives its ups in
//      bursts (doc/notes/logic-any-rate.md).
//   3. fewer in N_BAND words: band 1 code 0, and the same wait: N_UP_BAND ups keep band 1.
//   4. none again: band 0 code 0, kept whatever comes (there is no band below to try); the
//      frequency loop runs from there, and if no up ever comes its dn pushes saturate the bottom
//      and the selection fails (below).
// Each band's bottom is placed at least the dead zone below the data rates that the band must
// hold (band 2's bottom at least that far below 4 GHz), so that the band that holds the rate
// gives its up from its bottom.
// A warm start (start_warm) skips the decision: the band and code given are taken as they are
// (a band of 3 is taken as band 2) and the frequency loop runs from there at once (the
// bidirectional detector needs no band edge to start from).
// Saturation moves, after a decision or a warm start: when the frequency loop saturates with its
// flags still pushing outwards (freq_loop's sat_up at a band's top, sat_dn at its bottom), the
// selector moves to the facing end of the next band that way: sat_up in band b < 2 takes band b+1
// at code 0, sat_dn in band b > 0 takes band b-1 at code 255. A band's top that stays quiet
// (quiet_top: the frequency lock's count of flag-free words reached at code 255, the clock slower
// than the data by less than the dead zone) is a move up too, in place of a hand-over there: the
// phase loop would only sweep past the top into the band above. Moves go one way in an acquisition:
// up to two moves up (band 0 to 2) or two down. Failure (fail, cdr_ctrl's cal_fail), until the
// next start: saturation at an outermost end (sat_up at band 2's top, sat_dn at band 0's bottom),
// or a move against the way of an earlier move of the same acquisition (it would go round in
// circles: flags that pushed the code out of a band and then push it back say that no band
// holds the rate).
// wrap: the phase loop's sweep reached the top of band b < 2 and goes on from band b+1 (no preset:
// the phase loop starts its own integral again at code 0); ignored in band 2.
// A warm start from below (warm_above 1 with start_warm: cdr_ctrl's restart after a sweep that
// topped the band below without a catch, so the data are faster than that band's top, and so
// than this band's bottom, which overlaps it) makes no move down and never fails on sat_dn:
// its dn flags at code 0 come from the data's long runs (the detector's SW latch is cleared by
// the restart and no up has set it yet), not from a clock faster than the data, which sit
// above the bottom by less than the detector's dead zone (else its up flags would come).
// from_below shows it; cdr_ctrl hands over to the phase loop there on sat_dn. Without this, a
// data rate above band b-1's top and within the dead zone above band b's bottom (possible where
// the two overlap by less than the dead zone) went round for ever: band b-1's sweep topped,
// band b's bottom pushed down to band b-1's top, whose up flags and sweep topped again.
//
// Ports (all sampled and changed on the rising edge of clk):
//   start     1 for one word: begin a selection (has priority over everything else)
//   start_warm  1 for one word: take warm_band and warm_code and run (ignored while start is 1)
//   warm_above  with start_warm: the data are known to be above this band's bottom (from_below)
//   warm_band[1:0], warm_code[7:0]  band (0 .. 2; 3 is taken as 2) and DAC code (LSB) of a
//             warm start
//   fd_up     the frequency detector's up flag of the word (at least one up pulse in the word
//             before)
//   sat_up    freq_loop: code at 255 with up flags still pushing (one word)
//   sat_dn    freq_loop: code at 0 with dn flags still pushing (one word)
//   quiet_top the frequency loop sits at code 255 with no flag for its lock count (one word;
//             cdr_ctrl gives it only while can_rise): the data are at or above this band's top by
//             less than the dead zone, so the band above, which overlaps it, holds them: move up
//             as on sat_up
//   wrap      the phase loop's sweep has reached the top of the band: go to the band above
//   band[1:0] the ring's band (0 lowest .. 2 top)
//   preset    1 for one word: load preset_code into the frequency loop's register
//   preset_code  code to load (LSB of the ring's DAC): 0, 255 or a warm start's code
//   selecting 1 while waiting for the band decision (the frequency loop holds its code)
//   can_rise  1 while a move up is allowed: running, not failed, below band 2, no move down made
//   fail      1 once no band can reach the data rate, until the next start
//   from_below  1 after a warm start with warm_above, until the next start: sat_dn is ignored
//
// Parameters: N_BAND words waited at each band's bottom for N_UP_BAND up flags (1 to 3); BAND_TOP
// the top band (2).
// Reset values (rst_n low, asynchronous): band 2 (BAND_TOP), preset 0, preset_code 0, selecting
// 0, fail 0, count 0, moved_up 0, moved_dn 0, running 0 (so can_rise 0), from_below 0, ups 0.
module band_select #(
    parameter int N_BAND   = 48,  // words waited at each band's bottom for an up flag (words)
    parameter int BAND_TOP = 2,   // the top band (the bands are 0 .. BAND_TOP)
    parameter int N_UP_BAND = 2   // up flags within a band's window that keep the band
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       start_warm,
    input  logic       warm_above,
    input  logic [1:0] warm_band,
    input  logic [7:0] warm_code,
    input  logic       fd_up,
    input  logic       sat_up,
    input  logic       sat_dn,
    input  logic       quiet_top,
    input  logic       wrap,
    output logic [1:0] band,
    output logic       preset,
    output logic [7:0] preset_code,
    output logic       selecting,
    output logic       can_rise,
    output logic       fail,
    output logic       from_below
);
    localparam int CW = $clog2(N_BAND + 1);
    localparam logic [1:0] TOP = 2'(BAND_TOP);

    logic [CW-1:0] count;     // words left in this band's decision window
    logic          moved_up;  // a saturation move up has been made in this acquisition
    logic          moved_dn;  // a saturation move down has been made
    logic          running;   // a band is chosen and the frequency loop runs
    logic [1:0]    ups;       // up flags seen in this band's window

    assign can_rise = running && !fail && band != TOP && !moved_dn;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band        <= TOP;
            preset      <= 1'b0;
            preset_code <= 8'd0;
            selecting   <= 1'b0;
            fail        <= 1'b0;
            count       <= '0;
            moved_up    <= 1'b0;
            moved_dn    <= 1'b0;
            running     <= 1'b0;
            from_below  <= 1'b0;
            ups         <= 2'd0;
        end else begin
            preset <= 1'b0;
            if (start) begin
                band        <= TOP;              // the bottom of the top band first
                preset      <= 1'b1;
                preset_code <= 8'd0;
                selecting   <= 1'b1;
                fail        <= 1'b0;
                count       <= CW'(N_BAND);
                moved_up    <= 1'b0;
                moved_dn    <= 1'b0;
                running     <= 1'b0;
                from_below  <= 1'b0;
                ups         <= 2'd0;
            end else if (start_warm) begin
                band        <= (warm_band > TOP) ? TOP : warm_band;
                preset      <= 1'b1;
                preset_code <= warm_code;
                selecting   <= 1'b0;
                fail        <= 1'b0;
                count       <= '0;
                moved_up    <= 1'b0;
                moved_dn    <= 1'b0;
                running     <= 1'b1;
                from_below  <= warm_above;
            end else if (selecting) begin
                if (fd_up && ups == 2'(N_UP_BAND - 1)) begin
                    selecting <= 1'b0;           // data faster than this band's bottom: keep it
                    running   <= 1'b1;
                end else if (count == CW'(1)) begin
                    band        <= band - 2'd1;  // too few ups: the bottom of the band below
                    preset      <= 1'b1;
                    preset_code <= 8'd0;
                    ups         <= 2'd0;
                    if (band == 2'd1) begin
                        selecting <= 1'b0;       // band 0, the lowest: kept whatever comes
                        running   <= 1'b1;
                    end else begin
                        count <= CW'(N_BAND);    // test the band below the same way
                    end
                end else begin
                    count <= count - 1'b1;
                    if (fd_up) ups <= ups + 2'd1;
                end
            end else if (running && !fail) begin
                if (wrap) begin
                    if (band != TOP) band <= band + 2'd1;
                end else if (sat_up || quiet_top) begin
                    if (band != TOP && !moved_dn) begin
                        // the top of this band still too slow: the bottom of the next
                        band        <= band + 2'd1;
                        preset      <= 1'b1;
                        preset_code <= 8'd0;
                        moved_up    <= 1'b1;
                    end else if (sat_up) begin
                        fail <= 1'b1;  // band 2's top still too slow, or up after a move down
                    end
                end else if (sat_dn && !from_below) begin
                    if (band != 2'd0 && !moved_up) begin
                        // the bottom of this band still too fast: the top of the one below
                        band        <= band - 2'd1;
                        preset      <= 1'b1;
                        preset_code <= 8'd255;
                        moved_dn    <= 1'b1;
                    end else begin
                        fail <= 1'b1;  // band 0's bottom still too fast, or down after a move up
                    end
                end
            end
        end
    end
endmodule
