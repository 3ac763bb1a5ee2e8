// Real-number model of one habsense sense column: sense delay (SAE to DOUT) and read data
//
//   t_sense = t_int + tau * ln(V_REF / |dv|)                    dv: differential at the SA inputs
//   t_int   = T_INT[m,e] + T_INT_T[m,e] * (temp_c - 27) + T_INT_V[m,e] * (vdd - 1.8)
//   tau     = TAU[m,e]   + TAU_T[m,e]   * (temp_c - 27) + TAU_V[m,e]   * (vdd - 1.8)
//
// t_int is the time the input pair takes to pull XN and XP down to where the latch turns on, plus
// the output latch's own delay; tau is the latch's regeneration time constant: the latch grows
// the input's share of the swing, |dv| of V_REF, to a full swing in tau * ln(V_REF / |dv|).
// m is the mode (fast: PMOS pair on the forward-biased well; low power) and e DOUT's edge: Q rises
// through the output latch's stacked PMOS and falls through one NMOS, so the two edges take their
// own terms. Each term is linear in temperature and supply about 27 C and 1.8 V. The parameters
// come from scripts/model_bench.py, which fits them to the extracted column at each corner; the
// defaults below are its fit at the typical corner (`signoff sim signoff/habsense.toml model
// --corner tt` on the column of commit 36b7fd2, 2026-12-26; worst error there 2.3 %).
// DOUT takes the sign of dv (1 when INP is above INN) t_sense after SAE rises and holds it until
// the next read resolves; |dv| under DV_MIN_MV is taken as DV_MIN_MV, the smallest differential
// the model is judged at.

`timescale 1ps / 1fs

module hs_sense #(
    parameter real V_REF_MV  = 100.0,  // reference swing of the log term, mV
    parameter real DV_MIN_MV = 1.0,    // smallest |dv| the model is taken to, mV
    // fast mode, DOUT rises
    parameter real T_INT_FAST_RISE_NS = 5.4154e-01,
    parameter real T_INT_T_FAST_RISE_NS = 4.9594e-04,
    parameter real T_INT_V_FAST_RISE_NS = -6.5509e-01,
    parameter real TAU_FAST_RISE_NS = 4.4399e-02,
    parameter real TAU_T_FAST_RISE_NS = 8.6974e-05,
    parameter real TAU_V_FAST_RISE_NS = -7.0887e-02,
    // fast mode, DOUT falls
    parameter real T_INT_FAST_FALL_NS = 4.5067e-01,
    parameter real T_INT_T_FAST_FALL_NS = 6.5363e-04,
    parameter real T_INT_V_FAST_FALL_NS = -4.9671e-01,
    parameter real TAU_FAST_FALL_NS = 4.7323e-02,
    parameter real TAU_T_FAST_FALL_NS = 8.7813e-05,
    parameter real TAU_V_FAST_FALL_NS = -7.4879e-02,
    // low-power mode, DOUT rises
    parameter real T_INT_LP_RISE_NS = 5.4183e-01,
    parameter real T_INT_T_LP_RISE_NS = 5.0116e-04,
    parameter real T_INT_V_LP_RISE_NS = -6.5505e-01,
    parameter real TAU_LP_RISE_NS = 4.5186e-02,
    parameter real TAU_T_LP_RISE_NS = 8.5412e-05,
    parameter real TAU_V_LP_RISE_NS = -7.5587e-02,
    // low-power mode, DOUT falls
    parameter real T_INT_LP_FALL_NS = 4.5088e-01,
    parameter real T_INT_T_LP_FALL_NS = 6.5888e-04,
    parameter real T_INT_V_LP_FALL_NS = -4.9600e-01,
    parameter real TAU_LP_FALL_NS = 4.8237e-02,
    parameter real TAU_T_LP_FALL_NS = 8.6250e-05,
    parameter real TAU_V_LP_FALL_NS = -8.0298e-02,
    parameter real UNUSED_NS = 0.0     // closes the list
) (
    input  logic sae,
    input  logic mode,      // 1 fast, 0 low power
    input  real  dv_mv,     // INP - INN as SAE rises, mV
    input  real  vdd,       // V
    input  real  temp_c,    // C
    output logic dout
);

    // one term of the model: its value at 27 C and 1.8 V and its two slopes
    function automatic real term(input real at, input real per_k, input real per_v,
                                 input real v, input real t);
        return at + per_k * (t - 27.0) + per_v * (v - 1.8);
    endfunction

    // sense delay in ns for one read
    function automatic real t_sense_ns(input logic m, input logic rise, input real dv, input real v,
                                       input real t);
        real t_int, tau, mag;
        case ({m, rise})
            2'b11: begin
                t_int = term(T_INT_FAST_RISE_NS, T_INT_T_FAST_RISE_NS, T_INT_V_FAST_RISE_NS, v, t);
                tau   = term(TAU_FAST_RISE_NS, TAU_T_FAST_RISE_NS, TAU_V_FAST_RISE_NS, v, t);
            end
            2'b10: begin
                t_int = term(T_INT_FAST_FALL_NS, T_INT_T_FAST_FALL_NS, T_INT_V_FAST_FALL_NS, v, t);
                tau   = term(TAU_FAST_FALL_NS, TAU_T_FAST_FALL_NS, TAU_V_FAST_FALL_NS, v, t);
            end
            2'b01: begin
                t_int = term(T_INT_LP_RISE_NS, T_INT_T_LP_RISE_NS, T_INT_V_LP_RISE_NS, v, t);
                tau   = term(TAU_LP_RISE_NS, TAU_T_LP_RISE_NS, TAU_V_LP_RISE_NS, v, t);
            end
            default: begin
                t_int = term(T_INT_LP_FALL_NS, T_INT_T_LP_FALL_NS, T_INT_V_LP_FALL_NS, v, t);
                tau   = term(TAU_LP_FALL_NS, TAU_T_LP_FALL_NS, TAU_V_LP_FALL_NS, v, t);
            end
        endcase
        mag = (dv < 0.0) ? -dv : dv;
        if (mag < DV_MIN_MV)
            mag = DV_MIN_MV;
        return t_int + tau * $ln(V_REF_MV / mag);
    endfunction

    real t_last_ns;  // the last read's delay, for benches that print it
    initial begin
        dout = 1'b0;
        t_last_ns = 0.0;
    end

    // each SAE rise samples the inputs and resolves them after the modelled delay; a read that
    // holds DOUT's level takes the delay of the edge it would have made
    always @(posedge sae) begin : read
        logic bit_read;
        real delay_ns;
        bit_read = (dv_mv > 0.0);
        delay_ns = t_sense_ns(mode, bit_read, dv_mv, vdd, temp_c);
        t_last_ns = delay_ns;
        #(delay_ns * 1000.0) dout = bit_read;
    end

endmodule
