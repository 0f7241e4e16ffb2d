`timescale 1ns / 1ps

// high from half tick RISE to half tick FALL of each frame (0 to 31, wrapping), while enabled;
// a rising-edge and a falling-edge flop, each widened by one half tick on the side it cannot
// place, so that their AND changes on one edge at a time and cannot glitch
module silpend_phase #(
    parameter int RISE = 0,
    parameter int FALL = 16
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       running,
    input  logic [3:0] tick,
    input  logic [3:0] next_tick,
    output logic       phase
);

    localparam int RISE_EVEN = RISE % 2 == 0 ? RISE : RISE - 1;
    localparam int FALL_EVEN = FALL % 2 == 0 ? FALL : FALL + 1;
    localparam int RISE_ODD = RISE % 2 == 1 ? RISE : RISE - 1;
    localparam int FALL_ODD = FALL % 2 == 1 ? FALL : FALL + 1;

    function automatic logic in_window(int half, int rise, int fall);
        int from;
        int to;
        from = (rise + 32) % 32;
        to = (fall + 32) % 32;
        return from <= to ? half >= from && half < to : half >= from || half < to;
    endfunction

    logic rising_part, falling_part;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) rising_part <= 1'b0;
        else if (running) rising_part <= in_window(2 * next_tick, RISE_EVEN, FALL_EVEN);
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) falling_part <= 1'b0;
        else if (running) falling_part <= in_window(2 * tick + 1, RISE_ODD, FALL_ODD);
    end

    assign phase = rising_part && falling_part;

endmodule
