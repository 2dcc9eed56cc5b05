// band_select: the frequency band selector of the slice's two-band ring (Tho, Son, Kang, "A 200Mb/s
// ~ 3.2Gb/s Referenceless Clock and Data Recovery Circuit With Bidirectional Frequency Detector",
// IEICE Electronics Express, 2017, section 2.2, Fig. 8), on clk_word.
//
// What it does: on start it puts the ring at the bottom of the upper band (band = 1, code 0) and
// waits N_BAND words for an up flag of the frequency detector. An up flag says that the data are
// faster than the lowest clock of the upper band: the upper band is kept. With none, the data
// are slower than that (or within the detector's dead zone above it), and the ring goes to the
// top of the lower band (band = 0, code 255), from where the detector's dn flags pull it down.
// Added to the paper's flow chart: when the frequency loop saturates at the inner end of a band
// with its flags still pushing outwards (freq_loop's sat_up at band 0 code 255, sat_dn at band 1
// code 0), the selector moves once to the other band's facing end; saturation at an outer end
// (band 1 code 255 pushing up, band 0 code 0 pushing down), or a second saturation after the one
// move, means that no band reaches the data rate: fail (cdr_ctrl's cal_fail).
// A warm start (start_warm) skips the decision: the band and code given are taken as they are and
// the frequency loop runs from there at once (the bidirectional detector needs no band edge to
// start from); the move on saturation and the failure work as after a decision.
//
// Ports (all sampled and changed on the rising edge of clk):
//   start     1 for one word: begin a selection (has priority over everything else)
//   start_warm  1 for one word: take warm_band and warm_code and run (ignored while start is 1)
//   warm_band, warm_code  band (1 = upper) and DAC code (LSB) of a warm start
//   fd_up     the frequency detector's up flag of the word (at least one up pulse in the word before)
//   sat_up    freq_loop: code at 255 with up flags still pushing (one word)
//   sat_dn    freq_loop: code at 0 with dn flags still pushing (one word)
//   wrap      the phase loop's sweep has reached the top of band 0: go to band 1 (no preset: the
//             phase loop starts its own integral again at code 0)
//   band      1 = upper band (ring's band input)
//   preset    1 for one word: load preset_code into the frequency loop's register
//   preset_code  code to load (LSB of the ring's DAC): 0 or 255
//   selecting 1 while waiting for the band decision (the frequency loop holds its code)
//   fail      1 once no band can reach the data rate, until the next start
//
// Reset values (rst_n low, asynchronous): band 1, preset 0, preset_code 0, selecting 0, fail 0,
// counters 0.
module band_select #(
    parameter int N_BAND = 48   // words waited at band 1 code 0 for an up flag (words)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       start_warm,
    input  logic       warm_band,
    input  logic [7:0] warm_code,
    input  logic       fd_up,
    input  logic       sat_up,
    input  logic       sat_dn,
    input  logic       wrap,
    output logic       band,
    output logic       preset,
    output logic [7:0] preset_code,
    output logic       selecting,
    output logic       fail
);
    localparam int CW = $clog2(N_BAND + 1);

    logic [CW-1:0] count;     // words left in the band decision window
    logic          moved;     // the one move to the other band has been made
    logic          running;   // a band is chosen and the frequency loop runs

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band        <= 1'b1;
            preset      <= 1'b0;
            preset_code <= 8'd0;
            selecting   <= 1'b0;
            fail        <= 1'b0;
            count       <= '0;
            moved       <= 1'b0;
            running     <= 1'b0;
        end else begin
            preset <= 1'b0;
            if (start) begin
                band        <= 1'b1;
                preset      <= 1'b1;
                preset_code <= 8'd0;
                selecting   <= 1'b1;
                fail        <= 1'b0;
                count       <= CW'(N_BAND);
                moved       <= 1'b0;
                running     <= 1'b0;
            end else if (start_warm) begin
                band        <= warm_band;
                preset      <= 1'b1;
                preset_code <= warm_code;
                selecting   <= 1'b0;
                fail        <= 1'b0;
                count       <= '0;
                moved       <= 1'b0;
                running     <= 1'b1;
            end else if (selecting) begin
                if (fd_up) begin
                    selecting <= 1'b0;           // data faster than band 1's bottom: keep band 1
                    running   <= 1'b1;
                end else if (count == 1) begin
                    selecting   <= 1'b0;         // no up: top of the lower band
                    running     <= 1'b1;
                    band        <= 1'b0;
                    preset      <= 1'b1;
                    preset_code <= 8'd255;
                end else begin
                    count <= count - 1'b1;
                end
            end else if (running && !fail) begin
                if (wrap) begin
                    band <= 1'b1;
                end else if (sat_up) begin
                    if (band == 1'b0 && !moved) begin
                        band        <= 1'b1;     // top of band 0 still too slow: bottom of band 1
                        preset      <= 1'b1;
                        preset_code <= 8'd0;
                        moved       <= 1'b1;
                    end else begin
                        fail <= 1'b1;            // top of band 1 still too slow
                    end
                end else if (sat_dn) begin
                    if (band == 1'b1 && !moved) begin
                        band        <= 1'b0;     // bottom of band 1 still too fast: top of band 0
                        preset      <= 1'b1;
                        preset_code <= 8'd255;
                        moved       <= 1'b1;
                    end else begin
                        fail <= 1'b1;            // bottom of band 0 still too fast
                    end
                end
            end
        end
    end
endmodule
