// Read-path control of the habsense slice
//
// The stock OpenROAD flow builds it into kit cells (scripts/flow.py), and that netlist is the
// slice's ip/hs_ctrl.spice:
// - CSEL passes a latch that is open while CLK is low and closed while it is high, so the 2:1 mux
//   switches during the precharge and holds through the sense (registered on the CLK rise that
//   starts the read, the selects switched with WL and their edges cost the first read after a
//   switch a third of its differential: doc/notes/col-mux-lag-extracted.md);
// - MODE is registered on CLK fall, so a mode change never lands inside a sense;
// - FBB_EN is low while RST_N is low, so the well tie holds VNW at VDD through reset;
// - PRE_N follows CLK (precharge while CLK is low);
// - SAE = DLY AND CLK: the delay line's edge, inside CLK high.
// RST_N clears the CSEL latch and the MODE register at once (asynchronous).

module hs_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic csel,
    input  logic mode,
    input  logic dly,
    output logic pre_n,
    output logic s0,
    output logic s0_n,
    output logic s1,
    output logic s1_n,
    output logic sae,
    output logic fbb_en
);

    logic csel_q;
    logic mode_q;

    // pair select: transparent in CLK low
    always_latch begin
        if (!rst_n)
            csel_q = 1'b0;
        else if (!clk)
            csel_q = csel;
    end

    // mode: taken on CLK fall
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            mode_q <= 1'b0;
        else
            mode_q <= mode;
    end

    assign fbb_en = mode_q & rst_n;

    // pair 0 when CSEL is 0, pair 1 when it is 1; each select with its complement
    assign s0   = ~csel_q;
    assign s0_n =  csel_q;
    assign s1   =  csel_q;
    assign s1_n = ~csel_q;

    assign pre_n = clk;
    assign sae   = dly & clk;

endmodule
