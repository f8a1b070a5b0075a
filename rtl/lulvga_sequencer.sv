// Maps the 6-bit gain code to the stage switches and runs both stages' offset-loop sequences after each change.
// We register the code on the bench clock, clamp it at 42 and decode it into the coarse switch and the one-hot
// fine tap. Whenever the decoded setting changes, both Miller amplifiers go to low gain for FAST_CYCLES clocks,
// then each stage's sense resistor is bypassed alone for its own restore count, and a change inside any window
// starts both sequences over. Every output is a flip-flop, so the analog switches never see a decode glitch.

`timescale 1ns / 1ps

module lulvga_sequencer #(
    // 200 ns at 20 MHz: kept short because the charge moved at low Miller gain is lost at the restore
    parameter int FAST_CYCLES = 4,
    // 5 us at 20 MHz
    parameter int RESTORE_COARSE_CYCLES = 100,
    // 8 us at 20 MHz: the fine stage's restore decays with tau up to 2.4 us at typical and slower
    // at slow_cold, and whatever is left when the bypass opens returns only at the tracking rate
    parameter int RESTORE_FINE_CYCLES = 160
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  code,
    output logic        coarse_hi,
    output logic [21:0] fine_sel,
    output logic        miller_low_c,
    output logic        loop_bypass_c,
    output logic        miller_low_f,
    output logic        loop_bypass_f
);

    // window lengths
    if (!(RESTORE_FINE_CYCLES > RESTORE_COARSE_CYCLES && RESTORE_COARSE_CYCLES > 0 && FAST_CYCLES > 0))
    begin : window_check
        $fatal(1, "lulvga_sequencer needs RESTORE_FINE_CYCLES > RESTORE_COARSE_CYCLES > 0 and FAST_CYCLES > 0");
    end

    // counter width for a window of cycles clocks
    function automatic int count_bits(input int cycles);
        return cycles > 1 ? $clog2(cycles) : 1;
    endfunction

    localparam int FAST_BITS = count_bits(FAST_CYCLES);
    localparam int COARSE_BITS = count_bits(RESTORE_COARSE_CYCLES);
    localparam int FINE_BITS = count_bits(RESTORE_FINE_CYCLES);
    localparam logic [FAST_BITS-1:0] FAST_LAST = FAST_BITS'(FAST_CYCLES - 1);
    localparam logic [COARSE_BITS-1:0] COARSE_LAST = COARSE_BITS'(RESTORE_COARSE_CYCLES - 1);
    localparam logic [FINE_BITS-1:0] FINE_LAST = FINE_BITS'(RESTORE_FINE_CYCLES - 1);
    localparam logic [5:0] CODE_MAX = 6'd42;
    localparam logic [5:0] FINE_STEPS = 6'd21;

    logic [5:0] code_q;
    logic [5:0] setting;
    logic [5:0] clamped;
    logic [5:0] fine;
    logic       changed;
    logic       fast_done;
    logic [FAST_BITS-1:0] fast_count;
    logic [COARSE_BITS-1:0] coarse_count;
    logic [FINE_BITS-1:0] fine_count;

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

    // Low-gain window of both stages. Reset enters it, so the sequence runs once after power-up.
    // Synthesis would merge the two identical miller_low flip-flops, hence the keep.
    (* keep *) always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            miller_low_c <= 1'b1;
            miller_low_f <= 1'b1;
            fast_count <= FAST_LAST;
        end else if (changed) begin
            miller_low_c <= 1'b1;
            miller_low_f <= 1'b1;
            fast_count <= FAST_LAST;
        end else if (fast_count != '0) begin
            fast_count <= fast_count - 1'b1;
        end else begin
            miller_low_c <= 1'b0;
            miller_low_f <= 1'b0;
        end
    end

    // last clock of the low-gain window, where both restores start
    assign fast_done = miller_low_c && fast_count == '0;

    // coarse restore
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loop_bypass_c <= 1'b0;
            coarse_count <= '0;
        end else if (changed) begin
            loop_bypass_c <= 1'b0;
        end else if (fast_done) begin
            loop_bypass_c <= 1'b1;
            coarse_count <= COARSE_LAST;
        end else if (coarse_count != '0) begin
            coarse_count <= coarse_count - 1'b1;
        end else begin
            loop_bypass_c <= 1'b0;
        end
    end

    // fine restore
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            loop_bypass_f <= 1'b0;
            fine_count <= '0;
        end else if (changed) begin
            loop_bypass_f <= 1'b0;
        end else if (fast_done) begin
            loop_bypass_f <= 1'b1;
            fine_count <= FINE_LAST;
        end else if (fine_count != '0) begin
            fine_count <= fine_count - 1'b1;
        end else begin
            loop_bypass_f <= 1'b0;
        end
    end

endmodule
