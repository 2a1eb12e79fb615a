// slope-pair SAR logic (issue 9): the converter's control, from the event to the code.
//
// One conversion (thesis 6.4.1, the register of Fig. 6.6; the skip of 7.2.2 / Fig. 7.2):
//   sample (the DAC's reset falls, then track ends, then hold: blocks/dac/README.md "Ports and behaviour"),
//   then bits 7..0: a bit the extrema skip knows is loaded without a comparator clock or a trial on the DAC;
//   any other bit is tried on the DAC, left SETTLE clock cycles to settle, and decided by one comparator clock
//   that ends on the pair's `done` (the step is paced by the comparator, not by a fixed count) or, when no
//   decision comes, after TIMEOUT cycles with the bit loaded 0 (no hang, whatever the comparator does);
//   then the code is published with `valid`, the DAC's bits are cleared before its reset rises, hold ends, track
//   starts again.
// The comparator half: sel = 1 (nFET half) for the MSB trial, then sel = NOT code[7] (README "Design decisions":
// the DAC's bottom-plate sampling inverts, so codes below 128 put the comparator's inputs high). sel and every
// trim bit change only while cmp_clk is low (they are registered and written only in states where it is low).
// Calibration (after reset and on cal_req): the DAC's tie joins vdac and vhold at code 255; each half in turn
// (nFET first) runs a 6-bit search from the top, a trial bit kept unless a majority of VOTES decisions says outp
// (a timeout counts as outn); the codes are held until the next calibration (blocks/comparator/README.md,
// slope_pair/model/calibration.py).
// Handshakes: `start` (with `kind`) and `cal_req` are level requests from another timing domain, held until
// `busy` (resp. `cal_busy`) rises; each passes a two-flop synchroniser. `cmp_done` is synchronised the same
// way; `cmp_outp` and `cmp_outn` are read only once the synchronised done is high (they have been stable since
// before done rose). A decision says outp only with outp high and outn low: a pair that ever raised both (the
// comparator's merge keeps the loser below 50 mV, blocks/comparator/README.md) is read as no outp, as a timeout is.
// The clock runs only while it is needed: `clk_req` is high from a synchronised request to the end of the work
// (the oscillator is enabled by start | cal_req | clk_req; with it stopped the logic only leaks).
module sar_logic #(
    parameter SETTLE   = 5,    // cycles from a trial on the DAC to the comparator clock (dac.settling_time)
    parameter TIMEOUT  = 15,   // cycles a comparator clock may stay high without a decision (cmp.decision_time)
    parameter CAL_WAIT = 20,   // cycles after the tie's code before the first calibration decision (1 us)
    parameter GAP      = 3,    // cycles the comparator clock stays low between two votes (reset + sync, >= 2)
    parameter TRACK    = 20    // cycles of track before a sample is taken (1 us, blocks/dac/README.md)
) (
    input  wire       clk,
    input  wire       rst_n,      // asynchronous reset, active low; a calibration follows it
    input  wire       start,      // event request, held until busy rises
    input  wire       kind,       // the event's extremum: 1 maximum, 0 minimum (valid with start)
    input  wire       skip_en,    // 1: the extrema-enhanced skip is on
    input  wire       cal_req,    // calibration request, held until cal_busy rises
    input  wire       cmp_outp,
    input  wire       cmp_outn,
    input  wire       cmp_done,
    output reg        cmp_clk,
    output reg        sel,        // 1: the nFET half decides
    output reg  [7:0] dac_d,      // DAC code (d0 = LSB): the decided bits and the bit on trial
    output reg        dac_rst,    // 1: both top plates at VDD; its fall is the sample
    output reg        dac_trk,
    output reg        dac_hold,
    output reg        dac_cal,
    output reg  [5:0] trim_n,
    output reg  [5:0] trim_p,
    output wire [7:0] code,       // the last conversion's code (the skip's previous code), valid from `valid`
    output reg        valid,      // one cycle, with a new code
    output wire       busy,
    output wire       cal_busy,
    output wire       clk_req
);
    localparam [4:0] IDLE = 5'd0,  S_RST = 5'd1,  S_TRK = 5'd2,  S_HOLD = 5'd3,
                     TRIAL = 5'd4, SETTLING = 5'd5, DECIDE = 5'd6, NEXT = 5'd7,
                     E_CLR = 5'd8, E_RST = 5'd9,  E_HOLD = 5'd10, E_TRK = 5'd11,
                     C_TRK = 5'd12, C_TIE = 5'd13, C_RST = 5'd14, C_CODE = 5'd15,
                     C_TRIAL = 5'd16, C_VOTE = 5'd17, C_WAIT = 5'd18, C_GAP = 5'd19, C_BIT = 5'd20,
                     C_CLR = 5'd21, C_END = 5'd22, C_TRK2 = 5'd23;

    // synchronisers
    // (cal_s[2] remembers the request's last level, so a request held past cal_busy is served once)
    reg [1:0] start_s, done_s;
    reg [2:0] cal_s;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start_s <= 2'b00; cal_s <= 3'b000; done_s <= 2'b00;
        end else begin
            start_s <= {start_s[0], start};
            cal_s   <= {cal_s[1:0], cal_req};
            done_s  <= {done_s[0], cmp_done};
        end
    wire start_q = start_s[1];
    wire cal_new = cal_s[1] && !cal_s[2];
    wire done_q  = done_s[1];

    reg [4:0] state;
    reg [2:0] n;          // bit on trial (conversion) or trim bit (calibration)
    reg [4:0] count;      // settle, timeout, wait and (in IDLE) track counter
    reg       extrema;    // extrema mode
    reg       mode;       // 1 after a minimum, 0 after a maximum
    reg [7:0] prev_code;
    reg       prev_kind;  // kind of the previous extremum
    reg       prev_valid;
    reg       this_kind;
    reg       cal_pend;   // a calibration is owed (after reset, or requested)
    reg       cal_half;   // 0: nFET half, 1: pFET half
    reg [1:0] ups, downs; // votes of the step: outp, not outp
    reg       start_seen; // the current request has been served (wait for start to fall)
    // No separate registers for what another holds already (each flop leaks at the hot corner, README "Static
    // current"): the conversion's decided bits are dac_d's (the bit on trial aside), the calibration's search code
    // is the half's trim register itself, and IDLE counts the track time in `count`.

    assign busy     = (state >= S_RST) && (state <= E_TRK);
    assign cal_busy = (state >= C_TRK);
    assign clk_req  = (state != IDLE) || cal_pend || cal_s[1] || (start_q && !start_seen);

    // the skip of section 7.2.2: a bit whose previous value equals the mode is known
    assign code = prev_code;

    wire skip_bit = extrema && (prev_code[n] == mode);
    wire said_p   = done_q && cmp_outp && !cmp_outn;   // the decision: inp above inn (vin at or above the trial)

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE; n <= 3'd7; count <= 5'd0; extrema <= 1'b0; mode <= 1'b0;
            prev_code <= 8'd0; prev_kind <= 1'b0; prev_valid <= 1'b0; this_kind <= 1'b0;
            cal_pend <= 1'b1; cal_half <= 1'b0; ups <= 2'd0; downs <= 2'd0; start_seen <= 1'b0;
            cmp_clk <= 1'b0; sel <= 1'b1; dac_d <= 8'd0; dac_rst <= 1'b1; dac_trk <= 1'b1; dac_hold <= 1'b0;
            dac_cal <= 1'b0; trim_n <= 6'd32; trim_p <= 6'd32; valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (!start_q) start_seen <= 1'b0;
            if (cal_new) cal_pend <= 1'b1;
            case (state)
            IDLE: begin
                if (count != TRACK) count <= count + 1'b1;
                if (cal_pend && !cal_new) begin
                    state <= C_TRK;
                end else if (start_q && !start_seen && count == TRACK) begin
                    start_seen <= 1'b1;
                    this_kind  <= kind;
                    state      <= S_RST;
                end
            end
            // ---------------------------------------------------------------- conversion
            S_RST:  begin dac_rst <= 1'b0;  state <= S_TRK;  end   // the sample
            S_TRK:  begin dac_trk <= 1'b0;  state <= S_HOLD; end
            S_HOLD: begin
                dac_hold <= 1'b1;
                n        <= 3'd7;
                extrema  <= skip_en && prev_valid;
                mode     <= !prev_kind;          // 1 after a minimum
                state    <= TRIAL;
            end
            TRIAL:
                if (skip_bit) begin
                    dac_d[n] <= mode;             // known: no trial, no comparator clock
                    state    <= NEXT;
                end else begin
                    dac_d[n] <= 1'b1;             // the trial
                    sel      <= (n == 3'd7) ? 1'b1 : !dac_d[7];
                    count    <= SETTLE - 1;
                    state    <= SETTLING;
                end
            SETTLING:
                if (count == 0) begin
                    cmp_clk <= 1'b1;
                    count   <= TIMEOUT - 1;
                    state   <= DECIDE;
                end else count <= count - 1;
            DECIDE:
                if (done_q || count == 0) begin
                    // a decision: outp says vdac' - vhold' > Vos, i.e. the input is at or above the trial level
                    cmp_clk  <= 1'b0;
                    dac_d[n] <= said_p;
                    if (extrema && (said_p == mode)) extrema <= 1'b0;
                    state    <= NEXT;
                end else count <= count - 1;
            NEXT:
                if (n == 3'd0) state <= E_CLR;
                else begin n <= n - 1; state <= TRIAL; end
            E_CLR: begin
                valid      <= 1'b1;
                prev_code  <= dac_d;              // every bit decided or known by now
                prev_kind  <= this_kind;
                prev_valid <= 1'b1;
                dac_d      <= 8'd0;               // the bits cleared before the reset
                sel        <= 1'b1;
                state      <= E_RST;
            end
            E_RST:  begin dac_rst  <= 1'b1; state <= E_HOLD; end
            E_HOLD: begin dac_hold <= 1'b0; state <= E_TRK;  end
            E_TRK:  begin dac_trk  <= 1'b1; count <= 5'd0; state <= IDLE; end
            // ---------------------------------------------------------------- calibration
            C_TRK:  begin cal_pend <= 1'b0; dac_trk <= 1'b0; state <= C_TIE; end
            C_TIE:  begin dac_hold <= 1'b1; dac_cal <= 1'b1; state <= C_RST; end
            C_RST:  begin dac_rst  <= 1'b0; state <= C_CODE; end
            C_CODE: begin
                dac_d    <= 8'd255;
                cal_half <= 1'b0;
                sel      <= 1'b1;
                n        <= 3'd5;
                count    <= CAL_WAIT - 1;
                state    <= C_WAIT;
            end
            C_WAIT:                                 // the tie's level settles (first half only)
                if (count == 0) state <= C_TRIAL;
                else count <= count - 1;
            C_TRIAL: begin                          // try bit n (the search starts from code 0 at bit 5)
                if (cal_half) begin
                    if (n == 3'd5) trim_p <= 6'b10_0000; else trim_p[n] <= 1'b1;
                end else begin
                    if (n == 3'd5) trim_n <= 6'b10_0000; else trim_n[n] <= 1'b1;
                end
                ups   <= 2'd0;
                downs <= 2'd0;
                count <= GAP - 1;
                state <= C_GAP;
            end
            C_GAP:                                  // clock low: the comparator resets, done_q clears
                if (count == 0) begin
                    cmp_clk <= 1'b1;
                    count   <= TIMEOUT - 1;
                    state   <= C_VOTE;
                end else count <= count - 1;
            C_VOTE:
                if (done_q || count == 0) begin
                    cmp_clk <= 1'b0;
                    if (said_p) ups <= ups + 1'b1;
                    else downs <= downs + 1'b1;
                    count <= GAP - 1;
                    state <= C_BIT;
                end else count <= count - 1;
            C_BIT:                                  // a majority of 2 of 3 ends the step
                if (ups == 2'd2 || downs == 2'd2) begin
                    if (ups == 2'd2) begin                // outp: the bit went too far (else it stays)
                        if (cal_half) trim_p[n] <= 1'b0;
                        else trim_n[n] <= 1'b0;
                    end
                    if (n != 3'd0) begin
                        n     <= n - 1;
                        state <= C_TRIAL;
                    end else if (!cal_half) begin
                        cal_half <= 1'b1;
                        sel      <= 1'b0;               // clock low: the pFET half next
                        n        <= 3'd5;
                        state    <= C_TRIAL;
                    end else state <= C_CLR;
                end else state <= C_GAP;
            C_CLR:  begin dac_d <= 8'd0; sel <= 1'b1; state <= C_END; end
            C_END:  begin dac_rst <= 1'b1; state <= C_TRK2; end
            C_TRK2: begin dac_cal <= 1'b0; dac_hold <= 1'b0; state <= E_TRK; end   // track after hold, as a conversion ends
            default: state <= IDLE;
            endcase
        end
endmodule
