// Maps the 6-bit gain code to the stage switches and runs the offset-loop sequence after each change.
// We register the code on the bench clock, clamp it at 42 and decode it into the coarse switch and the
// one-hot fine tap. Whenever the decoded setting changes, miller_low is asserted for FAST_CYCLES clocks,
// then loop_bypass alone for RESTORE_CYCLES clocks, and a change inside either window starts it over.
// Every output is a flip-flop, so the analog switches never see a decode glitch.

`timescale 1ns / 1ps

module lulvga_sequencer #(
    // 200 ns at 20 MHz: kept short because the charge moved at low Miller gain is lost at the restore
    parameter int FAST_CYCLES = 4,
    // 8 us at 20 MHz: the fine stage's restore decays with tau up to 2.4 us at typical and slower
    // at slow_cold, and whatever is left when the bypass opens returns only at the tracking rate
    parameter int RESTORE_CYCLES = 160
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code,
    output logic        coarse_hi,
    output logic [21:0] fine_sel,
    output logic        miller_low,
    output logic        loop_bypass
);

    localparam int COUNT_BITS = $clog2(RESTORE_CYCLES > FAST_CYCLES ? RESTORE_CYCLES : FAST_CYCLES);
    localparam logic [COUNT_BITS-1:0] FAST_LAST = COUNT_BITS'(FAST_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] RESTORE_LAST = COUNT_BITS'(RESTORE_CYCLES - 1);
    localparam logic [5:0] CODE_MAX = 6'd42;
    localparam logic [5:0] FINE_STEPS = 6'd21;

    logic [5:0] code_q;
    logic [5:0] setting;
    logic [5:0] clamped;
    logic [5:0] fine;
    logic       changed;
    logic [COUNT_BITS-1:0] count;

    // clamp and decode
    always_comb begin
        clamped = (code_q > CODE_MAX) ? CODE_MAX : code_q;
        fine = (clamped > FINE_STEPS - 6'd1) ? clamped - FINE_STEPS : clamped;
        changed = clamped != setting;
    end

    // code register and switches
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_q <= '0;
            setting <= '0;
            coarse_hi <= 1'b0;
            fine_sel <= 22'd1;
        end else begin
            code_q <= code;
            setting <= clamped;
            coarse_hi <= clamped > FINE_STEPS - 6'd1;
            fine_sel <= 22'd1 << fine;
        end
    end

    // Reset enters the low-gain window, so the sequence runs once after power-up.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            miller_low <= 1'b1;
            loop_bypass <= 1'b0;
            count <= FAST_LAST;
        end else if (changed) begin
            miller_low <= 1'b1;
            loop_bypass <= 1'b0;
            count <= FAST_LAST;
        end else if (count != '0) begin
            count <= count - 1'b1;
        end else if (miller_low) begin
            miller_low <= 1'b0;
            loop_bypass <= 1'b1;
            count <= RESTORE_LAST;
        end else begin
            loop_bypass <= 1'b0;
        end
    end

endmodule
