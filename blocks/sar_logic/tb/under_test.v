// slope-pair: the logic as the testbench sees it: the design itself, or one of the issue's mutants, each a fault
// at the logic's ports so that it applies alike to the RTL and to the routed netlist (slope_pair/digital/rtlsim.py
// picks one with -D). The model's mutants of the same names (slope_pair/model/sar.py) are the reference: a mutant
// must make the logic disagree with the unmutated model.
module sar_logic_under_test (
    input clk, rst_n, start, kind, skip_en, cal_req, cmp_outp, cmp_outn, cmp_done,
    output cmp_clk, sel, output [7:0] dac_d, output dac_rst, dac_trk, dac_hold, dac_cal,
    output [5:0] trim_n, trim_p, output [7:0] code, output valid, busy, cal_busy, clk_req);
    wire sel_i; wire [7:0] dac_d_i, code_i; wire [5:0] trim_n_i;
`ifdef MUTANT_COMPARATOR_POLARITY_SWAP
    wire outp_i = cmp_outn, outn_i = cmp_outp;     // the comparator's two outputs swapped
`else
    wire outp_i = cmp_outp, outn_i = cmp_outn;
`endif
    sar_logic core(.clk(clk), .rst_n(rst_n), .start(start), .kind(kind), .skip_en(skip_en), .cal_req(cal_req),
        .cmp_outp(outp_i), .cmp_outn(outn_i), .cmp_done(cmp_done), .cmp_clk(cmp_clk), .sel(sel_i), .dac_d(dac_d_i),
        .dac_rst(dac_rst), .dac_trk(dac_trk), .dac_hold(dac_hold), .dac_cal(dac_cal), .trim_n(trim_n_i),
        .trim_p(trim_p), .code(code_i), .valid(valid), .busy(busy), .cal_busy(cal_busy), .clk_req(clk_req));
`ifdef MUTANT_FLIPPED_MSB_SELECT
    assign sel = !sel_i;                            // every half chosen the other way round (the model's mutant)
`else
    assign sel = sel_i;
`endif
`ifdef MUTANT_STUCK_BIT
    assign dac_d = dac_d_i | 8'b0000_0010;          // register bit 1 stuck at 1: its DAC line and the code
    assign code = code_i | 8'b0000_0010;
`else
    assign dac_d = dac_d_i;
    assign code = code_i;
`endif
`ifdef MUTANT_TRIM_BIT_STUCK
    assign trim_n = trim_n_i & 6'b01_1111;          // the nFET half's top trim element stuck at 0
`else
    assign trim_n = trim_n_i;
`endif
endmodule
