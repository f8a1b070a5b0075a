// Reset test of lulvga_sequencer: no output bit may be unknown once reset is asserted
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int RESET_CYCLES = 3;
    localparam int SETTLED_CYCLES = 4;
    localparam int SHOWN_UNKNOWNS = 10;

    // Every input starts unknown, as after power-up, and the clock starts 10 ns after reset is
    // asserted, so the first sample sees the asynchronous reset alone.
    logic clk;
    logic rst_n;
    logic [5:0] code;
    logic coarse_hi;
    logic [21:0] fine_sel;
    logic miller_low_c;
    logic loop_bypass_c;
    logic miller_low_f;
    logic loop_bypass_f;

    lulvga_sequencer dut (.*);

    int sequence_cycles;
    int samples = 0;
    int unknown_outputs = 0;

    initial begin
        #20 clk = 1'b0;
        forever #25 clk = ~clk;
    end

    function void sample();
        logic [26:0] seen;
        seen = {coarse_hi, fine_sel, miller_low_c, loop_bypass_c, miller_low_f, loop_bypass_f};
        samples++;
        for (int index = 0; index < $bits(seen); index++)
            if ($isunknown(seen[index])) begin
                unknown_outputs++;
                if (unknown_outputs <= SHOWN_UNKNOWNS)
                    $display("unknown output bit %0d (%b) at %0t ps", index, seen[index], $time);
            end
    endfunction

    // Holds the code until every window of both stages has closed and stayed closed, sampling at
    // every falling edge, and stops the test if that takes longer than one whole sequence.
    task run_until_settled(input logic [5:0] next_code);
        int settled;
        settled = 0;
        code = next_code;
        for (int cycle = 0; cycle < sequence_cycles + 8 && settled < SETTLED_CYCLES; cycle++) begin
            @(negedge clk);
            sample();
            settled = {miller_low_c, loop_bypass_c, miller_low_f, loop_bypass_f} === 4'b0000 ? settled + 1 : 0;
        end
        if (settled < SETTLED_CYCLES) begin
            $display("unknown_outputs = %0d", unknown_outputs);
            $fatal(1, "the sequence at code %0d did not end within %0d clocks", next_code, sequence_cycles + 8);
        end
    endtask

    initial begin
        sequence_cycles = dut.FAST_CYCLES + dut.RESTORE_FINE_CYCLES;

        // reset from unknown inputs
        #10 rst_n = 1'b0;
        #1 sample();
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            sample();
        end

        // release into the reset sequence, then one step
        code = 6'd0;
        rst_n = 1'b1;
        run_until_settled(6'd0);
        run_until_settled(6'd37);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0)
            $fatal(1, "%0d output bits were unknown after reset", unknown_outputs);
        $finish;
    end

endmodule
