`timescale 1ns / 1ps

module sequencer_tb;

    localparam int DEPTH = 8192;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [5:0] code = '0;
    logic coarse_hi;
    logic [21:0] fine_sel;
    logic miller_low_c;
    logic loop_bypass_c;
    logic miller_low_f;
    logic loop_bypass_f;

    logic [6:0] stimulus [DEPTH];
    int cycles;

    lulvga_sequencer dut (.*);

    always #25 clk = ~clk;

    // One stimulus row {rst_n, code} is applied at each falling edge, and the outputs are printed
    // at the next falling edge, before the following row.
    initial begin
        $display("FAST_CYCLES %0d", dut.FAST_CYCLES);
        $display("RESTORE_COARSE_CYCLES %0d", dut.RESTORE_COARSE_CYCLES);
        $display("RESTORE_FINE_CYCLES %0d", dut.RESTORE_FINE_CYCLES);
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 0;
        if (cycles > 0)
            $readmemb("stimulus.txt", stimulus, 0, cycles - 1);
        for (int row = 0; row < cycles; row++) begin
            {rst_n, code} = stimulus[row];
            @(negedge clk);
            $display("%b %b %b %b %b %b", coarse_hi, fine_sel, miller_low_c, loop_bypass_c,
                     miller_low_f, loop_bypass_f);
        end
        $finish;
    end

endmodule
