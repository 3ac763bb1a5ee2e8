// Reset test of the read-path control, rtl/hs_ctrl.sv
//
// Every input is known from time 0 and RST_N is low from time 0, with no edge on it: the state a
// macro powers up in. CSEL and MODE are 1, so a cleared latch and register show. The clock runs
// (10 ns, 5 ns high) and DLY pulses in CLK high; RST_N rises 2 ns into the third cycle's CLK low.
// At each sample point, during and after reset, every output bit is checked for x and z; each
// unknown bit seen is printed on a line starting with UNKNOWN and counted. The bench ends with
// "checks = N" (samples), "unknown_outputs = N" and "end of bench", which scripts/logic_bench.py
// requires.

`timescale 1ns / 1ps

module hs_ctrl_reset_tb;

    logic clk = 1'b0, rst_n = 1'b0, csel = 1'b1, mode = 1'b1, dly = 1'b0;
    logic pre_n, s0, s0_n, s1, s1_n, sae, fbb_en;

    hs_ctrl dut (
        .clk, .rst_n, .csel, .mode, .dly,
        .pre_n, .s0, .s0_n, .s1, .s1_n, .sae, .fbb_en
    );

    int unknown = 0, checks = 0;

    task automatic look_at(input string name, input logic v, input string where);
        if (v === 1'bx || v === 1'bz) begin
            unknown++;
            $display("UNKNOWN %0.3f ns (%s): %s is %b", $realtime, where, name, v);
        end
    endtask

    task automatic look(input string where);
        checks++;
        look_at("PRE_N", pre_n, where);
        look_at("S0", s0, where);
        look_at("S0_N", s0_n, where);
        look_at("S1", s1, where);
        look_at("S1_N", s1_n, where);
        look_at("SAE", sae, where);
        look_at("FBB_EN", fbb_en, where);
    endtask

    // clock: rises at 5 ns, falls at 10 ns, and so on
    always #5 clk = ~clk;

    // DLY high 2 ns to 4 ns into every CLK high
    always @(posedge clk) begin
        #2 dly = 1'b1;
        #2 dly = 1'b0;
    end

    initial begin
        #0.5  look("reset, CLK low, no edge yet");
        #5.0  look("reset, CLK high");                  // 5.5
        #2.0  look("reset, CLK high, DLY high");        // 7.5
        #3.0  look("reset, after the first CLK fall");  // 10.5
        #5.0  look("reset, CLK high");                  // 15.5
        #5.0  look("reset, CLK low");                   // 20.5
        #1.5  rst_n = 1'b1;                             // 22
        #0.5  look("released, CLK low");                // 22.5
        #3.0  look("released, CLK high");               // 25.5
        #2.0  look("released, CLK high, DLY high");     // 27.5
        #3.0  look("released, after CLK fall");         // 30.5
        #1.0  begin csel = 1'b0; mode = 1'b0; end       // 31.5
        #0.5  look("released, CSEL and MODE changed");  // 32
        #3.5  look("released, CLK high");               // 35.5
        #5.0  look("released, after CLK fall");         // 40.5
        #10.0 look("released, two cycles on");          // 50.5
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("end of bench");
        $finish;
    end

endmodule
