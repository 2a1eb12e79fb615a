// slope-pair: the SAR logic against the behavioural model (slope_pair/digital/rtlsim.py writes the cases and
// compares). The comparator pair and the DAC are modelled here exactly as slope_pair/model/sar.py and
// calibration.py define them (the same formulas in the same order, IEEE doubles, the chip's tables passed in
// full), so a difference in a code, a step count, a skipped bit or a calibration code is the logic's.
//
// Cases file (numbers in %e, one item a line):
//   chip VDD G WIN_N WIN_P VTIE ETIE NOISE DELAY HANG VOS0_N VOS0_P
//   dn D0..D5        (the nFET half's trim weights d_i, V)       dp D0..D5
//   zn Z0..Z17       (calibration noise draws, bit 5 first, 3 votes a bit)   zp Z0..Z17
//   lv L0..L255      (input-referred trial levels of every DAC word)   vd V0..V255 (the DAC node's voltage)
//   conv VIN KIND SKIP      (KIND 1 maximum, 0 minimum)
//   recal VOS0_N VOS0_P Z0..Z35   (the offsets drifted; a calibration on request, with its own noise draws)
//   end
// Results file: `cal TRIM_N TRIM_P` (after the reset), `conv CODE STEPS MASK CYCLES`, `recal TRIM_N TRIM_P`,
// `viol WHAT` (a protocol rule broken), `hang WHAT`, `violations N`, `done`.
`timescale 1ns/1ps
module sar_logic_tb;
    parameter PERIOD = 50.0;
    parameter MAX_CYCLES = 2000;       // a conversion or a calibration longer than this is a hang
    reg clk = 0, rst_n = 0, start = 0, kind = 0, skip_en = 0, cal_req = 0;
    reg cmp_outp = 0, cmp_outn = 0, cmp_done = 0;
    wire cmp_clk, sel, dac_rst, dac_trk, dac_hold, dac_cal, valid, busy, cal_busy, clk_req;
    wire [7:0] dac_d, code;
    wire [5:0] trim_n, trim_p;

    sar_logic_under_test dut(.clk(clk), .rst_n(rst_n), .start(start), .kind(kind), .skip_en(skip_en),
        .cal_req(cal_req), .cmp_outp(cmp_outp), .cmp_outn(cmp_outn), .cmp_done(cmp_done), .cmp_clk(cmp_clk),
        .sel(sel), .dac_d(dac_d), .dac_rst(dac_rst), .dac_trk(dac_trk), .dac_hold(dac_hold), .dac_cal(dac_cal),
        .trim_n(trim_n), .trim_p(trim_p), .code(code), .valid(valid), .busy(busy), .cal_busy(cal_busy),
        .clk_req(clk_req));

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------------------------- the chip
    real vdd, g, win_n, win_p, vtie, etie, noise, delay, vos0_n, vos0_p, vin;
    integer hang;
    real dn[0:5], dp[0:5], zn[0:17], zp[0:17], lv[0:255], vd[0:255];
    integer fin, fout, r, i, k, cycles, steps, mask, violations;
    reg [8*8-1:0] tag;

    // the half's offset at its present trim code: Vos0 - sum_i (2 b_i - 1) d_i (calibration.trim_offset)
    function real trim_offset(input real vos0, input [5:0] t, input integer half);
        real s, d; integer j;
        begin
            s = 0.0;
            for (j = 0; j < 6; j = j + 1) begin
                d = half ? dp[j] : dn[j];
                s = s + (t[j] ? d : -d);
            end
            trim_offset = vos0 - s;
        end
    endfunction

    function integer lowest_set(input [7:0] w);
        integer j;
        begin
            lowest_set = -1;
            for (j = 7; j >= 0; j = j - 1) if (w[j]) lowest_set = j;
        end
    endfunction

    // -------------------------------------------------------------------- the comparator pair's decision
    integer vote_half, vote_bit, vote_index, bitpos;
    real vos, vh, a, b, za;
    reg decide, decided_p, in_win;
    always @(posedge cmp_clk) begin
        // which half: sel (1 = nFET); its offset at its present trim
        vos = sel ? trim_offset(vos0_n, trim_n, 0) : trim_offset(vos0_p, trim_p, 1);
        if (dac_cal) begin
            // calibration: vdac tied to vhold at the tie level; one noise draw a vote (bit 5 first, 3 a bit)
            bitpos = lowest_set({2'b00, sel ? trim_n : trim_p});
            if (vote_half != sel || vote_bit != bitpos) vote_index = 0;
            vote_half = sel; vote_bit = bitpos;
            za = sel ? zn[(5 - bitpos) * 3 + vote_index] : zp[(5 - bitpos) * 3 + vote_index];
            vote_index = vote_index + 1;
            if (dac_d != 8'd255) begin violations = violations + 1; $fdisplay(fout, "viol tie_code"); end
            a = vtie; b = vtie;
            decided_p = (0.0 - etie) > vos + noise * za;
        end else begin
            // conversion: outp iff vin >= levels[word] + Vos / g (sar.Chip._search)
            vh = vdd - g * vin;
            a = vd[dac_d]; b = vh;
            decided_p = vin >= lv[dac_d] + vos / g;
            if (!dac_hold || dac_trk) begin violations = violations + 1; $fdisplay(fout, "viol clock_outside_hold"); end
            steps = steps + 1;
            mask = mask | (1 << lowest_set(dac_d));
        end
        // the window: the nFET half needs its stronger input high enough, the pFET half low enough (sar.in_window)
        in_win = sel ? ((a > b ? a : b) >= win_n) : ((a < b ? a : b) <= win_p);
        decide = in_win && !hang;
        #(delay);
        if (cmp_clk && decide) begin
            cmp_outp = decided_p; cmp_outn = !decided_p; #0.2 cmp_done = 1;
        end
    end
    always @(negedge cmp_clk) begin
        #1 cmp_outp = 0; cmp_outn = 0; cmp_done = 0;
    end

    // ----------------------------------------------------------------------------------- protocol rules
    always @(posedge clk) if (dac_trk && dac_hold) begin violations = violations + 1; $fdisplay(fout, "viol trk_and_hold"); end
    always @(sel or trim_n or trim_p) if (cmp_clk && $time > 0) begin
        violations = violations + 1; $fdisplay(fout, "viol changed_while_clocked");
    end
    always @(posedge dac_rst) if (dac_d != 0 && rst_n) begin violations = violations + 1; $fdisplay(fout, "viol reset_with_bits"); end

    // ------------------------------------------------------------------------------------------ the run
    task wait_idle;
        begin
            cycles = 0;
            while ((busy || cal_busy) && cycles < MAX_CYCLES) begin @(posedge clk); cycles = cycles + 1; end
        end
    endtask

    initial begin : run
        reg [8*256-1:0] cases, results;
        if (!$value$plusargs("cases=%s", cases)) begin $display("sar_logic_tb: +cases=FILE missing"); $finish; end
        if (!$value$plusargs("results=%s", results)) begin $display("sar_logic_tb: +results=FILE missing"); $finish; end
        fin = $fopen(cases, "r");
        fout = $fopen(results, "w");
        if (fin == 0 || fout == 0) begin $display("sar_logic_tb: cannot open the files"); $finish; end
        violations = 0; vote_half = -1; vote_bit = -1; vote_index = 0;
        while (!$feof(fin)) begin
            r = $fscanf(fin, "%s", tag);
            if (r != 1) begin end
            else if (tag == "chip") begin
                r = $fscanf(fin, "%e %e %e %e %e %e %e %e %d %e %e", vdd, g, win_n, win_p, vtie, etie, noise, delay,
                            hang, vos0_n, vos0_p);
                r = $fscanf(fin, "%s", tag); for (i = 0; i < 6; i = i + 1) r = $fscanf(fin, "%e", dn[i]);
                r = $fscanf(fin, "%s", tag); for (i = 0; i < 6; i = i + 1) r = $fscanf(fin, "%e", dp[i]);
                r = $fscanf(fin, "%s", tag); for (i = 0; i < 18; i = i + 1) r = $fscanf(fin, "%e", zn[i]);
                r = $fscanf(fin, "%s", tag); for (i = 0; i < 18; i = i + 1) r = $fscanf(fin, "%e", zp[i]);
                r = $fscanf(fin, "%s", tag); for (i = 0; i < 256; i = i + 1) r = $fscanf(fin, "%e", lv[i]);
                r = $fscanf(fin, "%s", tag); for (i = 0; i < 256; i = i + 1) r = $fscanf(fin, "%e", vd[i]);
                // reset: the calibration follows by itself
                start = 0; cal_req = 0; vote_half = -1;
                rst_n = 0; repeat (2) @(posedge clk); #1 rst_n = 1;
                cycles = 0;
                while (!cal_busy && cycles < MAX_CYCLES) begin @(posedge clk); cycles = cycles + 1; end
                wait_idle;
                if (cycles >= MAX_CYCLES) $fdisplay(fout, "hang calibration");
                $fdisplay(fout, "cal %0d %0d", trim_n, trim_p);
            end else if (tag == "conv") begin
                r = $fscanf(fin, "%e %d %d", vin, k, i);
                wait_idle;
                @(negedge clk);
                kind = k; skip_en = i; start = 1; steps = 0; mask = 0;
                cycles = 0;
                while (!busy && cycles < MAX_CYCLES) begin @(posedge clk); cycles = cycles + 1; end
                @(negedge clk) start = 0;
                while (!valid && cycles < MAX_CYCLES) begin @(posedge clk); cycles = cycles + 1; end
                if (cycles >= MAX_CYCLES) $fdisplay(fout, "hang conversion");
                #1 $fdisplay(fout, "conv %0d %0d %0d %0d", code, steps, mask, cycles);
            end else if (tag == "recal") begin
                r = $fscanf(fin, "%e %e", vos0_n, vos0_p);
                for (i = 0; i < 18; i = i + 1) r = $fscanf(fin, "%e", zn[i]);
                for (i = 0; i < 18; i = i + 1) r = $fscanf(fin, "%e", zp[i]);
                wait_idle;
                @(negedge clk);
                vote_half = -1; cal_req = 1;
                cycles = 0;
                while (!cal_busy && cycles < MAX_CYCLES) begin @(posedge clk); cycles = cycles + 1; end
                @(negedge clk) cal_req = 0;
                wait_idle;
                if (cycles >= MAX_CYCLES) $fdisplay(fout, "hang calibration");
                $fdisplay(fout, "recal %0d %0d", trim_n, trim_p);
            end else if (tag == "end") begin
                wait_idle;
                $fdisplay(fout, "violations %0d", violations);
                $fdisplay(fout, "done");
                $fclose(fout);
                $finish;
            end
        end
        $fdisplay(fout, "violations %0d", violations);
        $fclose(fout);
        $finish;
    end
endmodule
