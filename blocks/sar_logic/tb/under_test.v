// slope-pair: the logic as the testbench sees it. Each of the logic's ports is named here once, between the
// testbench and the design (the RTL, or the routed netlist with the kit's cell models), so a test can plant a fault
// at the ports into a copy of this file and the fault applies alike to both (tests/patches/sar_logic/).
module sar_logic_under_test (
    input clk, rst_n, start, kind, skip_en, cal_req, cmp_outp, cmp_outn, cmp_done,
    output cmp_clk, sel, output [7:0] dac_d, output dac_rst, dac_trk, dac_hold, dac_cal,
    output [5:0] trim_n, trim_p, output [7:0] code, output valid, busy, cal_busy, clk_req);
    wire sel_i; wire [7:0] dac_d_i, code_i; wire [5:0] trim_n_i;
    wire outp_i = cmp_outp, outn_i = cmp_outn;
    sar_logic core(.clk(clk), .rst_n(rst_n), .start(start), .kind(kind), .skip_en(skip_en), .cal_req(cal_req),
        .cmp_outp(outp_i), .cmp_outn(outn_i), .cmp_done(cmp_done), .cmp_clk(cmp_clk), .sel(sel_i), .dac_d(dac_d_i),
        .dac_rst(dac_rst), .dac_trk(dac_trk), .dac_hold(dac_hold), .dac_cal(dac_cal), .trim_n(trim_n_i),
        .trim_p(trim_p), .code(code_i), .valid(valid), .busy(busy), .cal_busy(cal_busy), .clk_req(clk_req));
    assign sel = sel_i;
    assign dac_d = dac_d_i;
    assign code = code_i;
    assign trim_n = trim_n_i;
endmodule
