// Self-checking bench of the read-path control, rtl/hs_ctrl.sv, around one sense column's
// real-number model, model/hs_sense.sv
//
// A 10 ns clock, 5 ns high; inputs change 1 ns after CLK falls (the datasheet's timing rule),
// and some scenarios change CSEL, MODE or RST_N 2 ns into CLK high on purpose. The delay line is
// a behavioural stand-in: WLT rises with CLK in a read cycle, DLY rises td after it (1.4 td at
// EMA 1) and falls with it. Checked:
// - reads of both data values, at 70 mV and 1 mV, in fast and low-power mode, EMA 0 and 1, at
//   three supply and temperature points: DOUT is the sign of dv at the end of each SAE window;
// - the selects follow a CSEL change in CLK low before CLK rises, with their complements, and hold
//   while CLK is high;
// - FBB_EN takes MODE at a CLK fall only, so a MODE change inside CLK high reaches it at the next
//   fall and never inside a sense; FBB_EN is low while RST_N is low;
// - PRE_N equals CLK; SAE rises td after CLK and only inside CLK high, even with DLY high in CLK low.
// What the outputs must be comes from the specification (sel_ref, mode_ref below), kept by the
// bench as it drives the inputs, never read from the design. Each failed check prints a line
// starting with FAIL and is counted; the bench ends with "checks = N", "failures = N" and
// "end of bench", which scripts/logic_bench.py requires.

`timescale 1ns / 1ps

module hs_ctrl_tb;

    localparam real TD_NS     = 0.8;          // delay line, WLT rise to DLY rise, EMA 0
    localparam real TD_EMA_NS = 1.4 * TD_NS;  // EMA 1 adds about 40 % (hs_sedelay)
    localparam real EPS       = 0.1;          // ns, samples either side of a clock edge

    // inputs; RST_N low from time 0
    logic clk = 1'b0, rst_n = 1'b0, csel = 1'b0, mode = 1'b0;
    logic rd = 1'b0;         // row select: the cycle reads
    logic ema = 1'b0;
    logic dly_extra = 1'b0;  // DLY driven high by the bench in CLK low (SAE gating)
    real  dv_mv = 0.0, vdd = 1.8, temp_c = 27.0;

    logic wlt, dly_line, dly;
    logic pre_n, s0, s0_n, s1, s1_n, sae, fbb_en, dout;

    hs_ctrl dut (
        .clk, .rst_n, .csel, .mode, .dly,
        .pre_n, .s0, .s0_n, .s1, .s1_n, .sae, .fbb_en
    );

    // the column senses in the mode that the well generator is in, set by FBB_EN
    hs_sense col (.sae, .mode(fbb_en), .dv_mv, .vdd, .temp_c, .dout);

    // delay line stand-in
    assign wlt = clk & rd;
    initial dly_line = 1'b0;
    always @(posedge wlt) begin
        #(ema ? TD_EMA_NS : TD_NS);
        if (wlt)
            dly_line = 1'b1;
    end
    always @(negedge wlt) dly_line = 1'b0;
    assign dly = dly_line | dly_extra;

    // ------------------------------------------------------------------ checks
    int failures = 0, checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0.3f ns: %s", $realtime, what);
        end
    endtask

    // the specification's state: the pair that the latch holds, MODE as taken at the last CLK fall
    logic sel_ref = 1'b0, mode_ref = 1'b0;
    realtime t_fall = -1.0, t_rise = -1.0, t_rst = -1.0, t_sae = -1.0;
    bit sae_rose = 1'b0;

    task automatic check_outputs(input string where);
        check(pre_n === clk, $sformatf("%s: PRE_N %b with CLK %b", where, pre_n, clk));
        check(s0 === ~sel_ref && s0_n === sel_ref && s1 === sel_ref && s1_n === ~sel_ref,
              $sformatf("%s: S0 S0_N S1 S1_N %b%b%b%b, expected pair %b (CSEL %b, CLK %b, RST_N %b)",
                        where, s0, s0_n, s1, s1_n, sel_ref, csel, clk, rst_n));
        check(fbb_en === (mode_ref & rst_n),
              $sformatf("%s: FBB_EN %b, expected %b (MODE at the last CLK fall %b, MODE now %b, RST_N %b)",
                        where, fbb_en, mode_ref & rst_n, mode_ref, mode, rst_n));
        check(sae === (dly & clk), $sformatf("%s: SAE %b with DLY %b, CLK %b", where, sae, dly, clk));
    endtask

    // between the samples: the selects never move in CLK high but through reset, FBB_EN moves
    // only at a CLK fall or an RST_N edge, SAE is never high outside CLK high
    always @(s0 or s0_n or s1 or s1_n)
        if (clk === 1'b1 && rst_n === 1'b1)
            check(1'b0, $sformatf("S0 S0_N S1 S1_N moved to %b%b%b%b inside CLK high", s0, s0_n, s1, s1_n));

    always @(fbb_en)
        if ($realtime > 0 && $realtime != t_fall && $realtime != t_rst)
            check(1'b0, $sformatf("FBB_EN moved to %b away from a CLK fall or an RST_N edge (CLK %b)",
                                  fbb_en, clk));

    always @(sae)
        if (sae !== 1'b0 && clk !== 1'b1)
            check(1'b0, $sformatf("SAE %b while CLK is %b", sae, clk));

    always @(posedge sae) begin
        t_sae = $realtime;
        sae_rose = 1'b1;
    end

    // ------------------------------------------------------------------ stimulus
    task automatic at(input realtime t);
        if (t > $realtime)
            #(t - $realtime);
    endtask

    task automatic set_csel(input logic v);
        csel = v;
        if (rst_n && !clk)
            sel_ref = v;  // the latch is open in CLK low
    endtask

    task automatic set_rst(input logic v);
        t_rst = $realtime;
        rst_n = v;
        if (!v) begin
            sel_ref = 1'b0;
            mode_ref = 1'b0;
        end else if (!clk)
            sel_ref = csel;
    endtask

    // changes that a scenario asks for inside the next cycle, -1 for none
    int hi_csel = -1, hi_mode = -1, hi_rst = -1;  // at CLK rise + 2 ns
    int lo_rst = -1;                              // at CLK fall + 2 ns
    bit lo_dly = 1'b0;                            // DLY high from CLK fall + 2 ns to + 3 ns

    // One clock cycle, entered at a CLK fall (or time 0) and left at the next: the inputs change
    // 1 ns after the fall; a read checks DOUT at the end of CLK high, the end of its SAE window.
    task automatic run_cycle(input logic c_csel, input logic c_mode, input bit c_rd,
                             input logic c_ema, input real c_dv);
        realtime t0, td;
        logic rd_ref;
        t0 = $realtime;
        sae_rose = 1'b0;

        at(t0 + EPS);
        check_outputs("CLK low, after the fall");
        at(t0 + 1.0);
        set_csel(c_csel);
        mode = c_mode;
        rd = c_rd;
        ema = c_ema;
        dv_mv = c_dv;
        at(t0 + 2.0);
        if (lo_rst >= 0)
            set_rst(lo_rst[0]);
        if (lo_dly)
            dly_extra = 1'b1;
        at(t0 + 3.0);
        dly_extra = 1'b0;
        check_outputs("CLK low, after the inputs changed");
        at(t0 + 5.0 - EPS);
        check_outputs("CLK low, just before the rise");

        at(t0 + 5.0);
        t_rise = $realtime;
        clk = 1'b1;
        at(t0 + 5.0 + EPS);
        check_outputs("CLK high, just after the rise");
        at(t0 + 7.0);
        if (hi_csel >= 0)
            set_csel(hi_csel[0]);
        if (hi_mode >= 0)
            mode = hi_mode[0];
        if (hi_rst >= 0)
            set_rst(hi_rst[0]);
        at(t0 + 7.0 + EPS);
        check_outputs("CLK high, after changes inside it");
        at(t0 + 10.0 - EPS);
        check_outputs("CLK high, end of the SAE window");

        if (c_rd) begin
            td = c_ema ? TD_EMA_NS : TD_NS;
            rd_ref = (c_dv > 0.0);
            check(sae_rose, $sformatf("read, dv %0.1f mV: no SAE inside CLK high", c_dv));
            if (sae_rose)
                check(t_sae - t_rise > td - 0.002 && t_sae - t_rise < td + 0.002,
                      $sformatf("read: SAE rose %0.3f ns after CLK, the delay line's td is %0.3f ns",
                                t_sae - t_rise, td));
            check(dout === rd_ref,
                  $sformatf("read, dv %0.1f mV, FBB_EN %b, EMA %b, %0.2f V, %0.0f C: DOUT %b after the SAE window, expected %b",
                            c_dv, fbb_en, c_ema, vdd, temp_c, dout, rd_ref));
        end else
            check(!sae_rose, "SAE in a cycle without a read");

        at(t0 + 10.0);
        t_fall = $realtime;
        if (rst_n) begin
            mode_ref = mode;  // the register takes MODE
            sel_ref = csel;   // the latch opens
        end
        clk = 1'b0;
        hi_csel = -1;
        hi_mode = -1;
        hi_rst = -1;
        lo_rst = -1;
        lo_dly = 1'b0;
    endtask

    task automatic idle(input logic c_csel, input logic c_mode);
        run_cycle(c_csel, c_mode, 1'b0, 1'b0, 0.0);
    endtask

    // ------------------------------------------------------------------ scenarios
    real dvs[4] = '{70.0, -70.0, 1.0, -1.0};  // alternate signs, so a DOUT that holds fails
    real vdds[3] = '{1.8, 1.62, 1.98};
    real temps[3] = '{27.0, 105.0, -40.0};
    logic m;
    int reads = 0;

    initial begin
        // reset from time 0 with CSEL and MODE at 1: pair 0, FBB_EN low, clock running
        csel = 1'b1;
        mode = 1'b1;
        idle(1'b1, 1'b1);
        idle(1'b1, 1'b1);
        lo_rst = 1;  // release in CLK low: the latch follows CSEL at once, FBB_EN at the next fall
        idle(1'b1, 1'b1);
        idle(1'b1, 1'b1);

        // CSEL in CLK low reaches the selects before the rise; CSEL inside CLK high is held
        idle(1'b0, 1'b1);
        idle(1'b1, 1'b1);
        hi_csel = 0;
        idle(1'b1, 1'b1);
        idle(1'b0, 1'b1);
        hi_csel = 1;
        idle(1'b0, 1'b1);
        hi_csel = 0;
        idle(1'b1, 1'b1);

        // MODE inside CLK high reaches FBB_EN at the next fall, not before; MODE in CLK low too
        hi_mode = 0;
        idle(1'b0, 1'b1);
        idle(1'b0, 1'b0);
        hi_mode = 1;
        idle(1'b0, 1'b0);
        idle(1'b0, 1'b1);
        idle(1'b0, 1'b0);
        idle(1'b0, 1'b0);
        idle(1'b0, 1'b1);
        idle(1'b0, 1'b1);

        // DLY high in CLK low must not give an SAE
        lo_dly = 1'b1;
        idle(1'b0, 1'b1);

        // reads: both data values, both modes, EMA 0 and 1, three supply and temperature points;
        // CSEL switches before each read; a mode change is taken one cycle ahead of the reads
        for (int e = 0; e < 3; e++) begin
            vdd = vdds[e];
            temp_c = temps[e];
            for (int mi = 0; mi < 2; mi++) begin
                m = (mi == 0);  // fast mode first
                idle(1'b0, m);
                for (int ema_i = 0; ema_i < 2; ema_i++)
                    for (int k = 0; k < 4; k++) begin
                        run_cycle(k[0], m, 1'b1, ema_i[0], dvs[k]);
                        reads++;
                    end
            end
        end
        vdd = 1.8;
        temp_c = 27.0;

        // a MODE change inside the CLK high of a read: taken at its fall, the read is unaffected
        idle(1'b0, 1'b1);
        hi_mode = 0;
        run_cycle(1'b1, 1'b1, 1'b1, 1'b0, 70.0);
        run_cycle(1'b0, 1'b0, 1'b1, 1'b0, -70.0);
        hi_mode = 1;
        run_cycle(1'b1, 1'b0, 1'b1, 1'b1, 1.0);
        run_cycle(1'b0, 1'b1, 1'b1, 1'b1, -1.0);
        reads += 4;

        // reset inside CLK high in fast mode: FBB_EN and the pair drop at once and stay down
        hi_rst = 0;
        idle(1'b1, 1'b1);
        idle(1'b1, 1'b1);
        idle(1'b0, 1'b1);
        lo_rst = 1;
        idle(1'b1, 1'b1);
        run_cycle(1'b0, 1'b1, 1'b1, 1'b0, 70.0);
        run_cycle(1'b1, 1'b1, 1'b1, 1'b0, -70.0);
        reads += 2;
        idle(1'b0, 1'b1);

        check(reads == 54, $sformatf("%0d reads run, 54 planned", reads));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("end of bench");
        $finish;
    end

    // a bench that stalls ends without its figures
    initial begin
        #100us;
        $display("FAIL %0.3f ns: time-out, the bench did not finish", $realtime);
        $finish;
    end

endmodule
