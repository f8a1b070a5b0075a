// Self-checking testbench of lulvga_sequencer against a cycle model of its outputs
`timescale 1ns / 1ps

module sequencer_check_tb;

    localparam int CODES = 64;
    localparam int SHOWN_MISMATCHES = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [5:0] code = '0;
    logic coarse_hi;
    logic [21:0] fine_sel;
    logic miller_low_c;
    logic loop_bypass_c;
    logic miller_low_f;
    logic loop_bypass_f;

    lulvga_sequencer dut (.*);

    always #25 clk = ~clk;

    int fast_cycles;
    int restore_coarse_cycles;
    int restore_fine_cycles;
    int sequence_cycles;

    // The model keeps the code history as the outputs see it: a code taken at one clock reaches
    // the switches at the next, and age counts the clocks since the switches last changed or
    // since reset. Age stops at the end of the fine restore, where every window is closed.
    int model_setting;
    int model_taken;
    int model_age;
    logic [26:0] model_outputs;

    // One check is one ordered code pair, driven from a settled state at the first code and
    // compared at every clock until the outputs are settled at the second. Failures count the
    // clock compares that differ in any output bit, in the pairs and in every other run.
    bit pair_checked [CODES][CODES];
    int checks = 0;
    int compares = 0;
    int failures = 0;
    string scene;

    // codes above 42 act as 42
    function int setting_of(input int value);
        return value > 42 ? 42 : value;
    endfunction

    // coarse_hi and fine_sel for each setting, filled once at the start
    logic [22:0] switch_table [43];

    function void fill_switch_table();
        logic high;
        for (int setting = 0; setting <= 42; setting++) begin
            high = setting >= 21;
            switch_table[setting][22] = high;
            for (int tap = 0; tap < 22; tap++)
                switch_table[setting][tap] = setting == (high ? tap + 21 : tap);
        end
    endfunction

    // Both stages share the low-gain window and start their restores together.
    function logic [26:0] expected_outputs();
        logic low;
        low = model_age < fast_cycles;
        return {switch_table[model_setting],
                low, !low && model_age < fast_cycles + restore_coarse_cycles,
                low, !low && model_age < fast_cycles + restore_fine_cycles};
    endfunction

    // model at a rising edge
    function void advance_model();
        int shown;
        if (!rst_n) begin
            model_setting = 0;
            model_taken = 0;
            model_age = 0;
            model_outputs = expected_outputs();
            return;
        end
        shown = setting_of(model_taken);
        model_taken = code;
        if (shown != model_setting) begin
            model_setting = shown;
            model_age = 0;
        end else if (model_age < sequence_cycles) begin
            model_age++;
        end
        model_outputs = expected_outputs();
    endfunction

    function void compare();
        logic [26:0] seen;
        seen = {coarse_hi, fine_sel, miller_low_c, loop_bypass_c, miller_low_f, loop_bypass_f};
        compares++;
        if (seen !== model_outputs) begin
            failures++;
            if (failures <= SHOWN_MISMATCHES)
                $display("mismatch at %0t ps in %s: outputs %b %b %b%b %b%b, model %b %b %b%b %b%b", $time, scene,
                         seen[26], seen[25:4], seen[3], seen[2], seen[1], seen[0],
                         model_outputs[26], model_outputs[25:4], model_outputs[3], model_outputs[2],
                         model_outputs[1], model_outputs[0]);
        end
    endfunction

    // Inputs change at a falling edge, the model follows the rising edge, and the outputs are
    // compared at the next falling edge.
    task tick(input logic reset_level, input int next_code);
        rst_n = reset_level;
        code = next_code[5:0];
        @(posedge clk);
        advance_model();
        @(negedge clk);
        compare();
    endtask

    task hold(input int next_code, input int cycles);
        repeat (cycles) tick(1'b1, next_code);
    endtask

    task expect_settled(input int at_code);
        if (model_age != sequence_cycles || model_setting != setting_of(at_code) || code != at_code)
            $fatal(1, "the stimulus left the sequence running before %s", scene);
    endtask

    // settled at first, step to second
    task run_pair(input int first, input int second);
        $sformat(scene, "pair %0d to %0d", first, second);
        expect_settled(first);
        hold(second, sequence_cycles + 3);
        if (!pair_checked[first][second])
            checks++;
        pair_checked[first][second] = 1'b1;
    endtask

    // settled at first, step to second, then to third after delay clocks
    task run_restart(input int first, input int second, input int third, input int delay);
        $sformat(scene, "%0d to %0d, then %0d after %0d clocks", first, second, third, delay);
        expect_settled(first);
        hold(second, delay);
        hold(third, sequence_cycles + 3);
    endtask

    // settled at first, step to second, reset after delay clocks, release at third
    task run_reset(input int first, input int second, input int third, input int delay);
        $sformat(scene, "%0d to %0d, reset after %0d clocks, release at %0d", first, second, delay, third);
        expect_settled(first);
        hold(second, delay);
        repeat (3) tick(1'b0, third);
        hold(third, sequence_cycles + 3);
    endtask

    // Every ordered pair of codes appears exactly once between neighbours of the cyclic
    // sequence that joins the Lyndon words of lengths 1 and 2 in lexical order (a de Bruijn
    // sequence), so one walk through it, back to its start, steps through all 4096 pairs.
    int walk [$];

    initial begin
        fast_cycles = dut.FAST_CYCLES;
        restore_coarse_cycles = dut.RESTORE_COARSE_CYCLES;
        restore_fine_cycles = dut.RESTORE_FINE_CYCLES;
        sequence_cycles = fast_cycles + restore_fine_cycles;
        fill_switch_table();
        $display("windows of the design: FAST_CYCLES %0d, RESTORE_COARSE_CYCLES %0d, RESTORE_FINE_CYCLES %0d",
                 fast_cycles, restore_coarse_cycles, restore_fine_cycles);

        for (int first = 0; first < CODES; first++) begin
            walk.push_back(first);
            for (int second = first + 1; second < CODES; second++) begin
                walk.push_back(first);
                walk.push_back(second);
            end
        end
        walk.push_back(walk[0]);

        // reset sequence at code 0
        scene = "reset";
        repeat (3) tick(1'b0, walk[0]);
        hold(walk[0], sequence_cycles + 3);

        // every code pair
        for (int step = 1; step < walk.size(); step++)
            run_pair(walk[step - 1], walk[step]);

        // Changes at every clock of all windows and at the first idle clock: a new setting, the
        // coarse boundary, a return to the first code, a reset, and a second code that decodes the
        // same. Each run starts where the one before it settled.
        scene = "settling at code 63";
        hold(63, sequence_cycles + 3);
        for (int delay = 1; delay <= sequence_cycles + 1; delay++) begin
            run_restart(63, 0, 42, delay);
            run_restart(42, 5, 50, delay);
            run_restart(50, 20, 21, delay);
            run_restart(21, 30, 21, delay);
            run_reset(21, 45, 37, delay);
            run_restart(37, 50, 63, delay);
        end

        // The same with fine-only changes, first or second: 20 to 19 then 40, 20 to 21 then 22,
        // and 22 to 30 then 20.
        scene = "settling at code 20";
        hold(20, sequence_cycles + 3);
        for (int delay = 1; delay <= sequence_cycles + 1; delay++) begin
            run_restart(20, 19, 40, delay);
            scene = "settling at code 20";
            hold(20, sequence_cycles + 3);
            run_restart(20, 21, 22, delay);
            run_restart(22, 30, 20, delay);
        end

        $display("compares = %0d", compares);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
