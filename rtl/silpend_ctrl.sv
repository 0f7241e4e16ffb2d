`timescale 1ns / 1ps

module silpend_ctrl #(
    parameter int SETTLE_FRAMES = 16,
    parameter int RELEASE_FRAMES = 32,
    parameter int OVERLOAD_FRAMES = 3,
    parameter int VALID_FRAMES = 8,
    parameter int CAPTURE_TIMEOUT_FRAMES = 256
) (
    input  logic       clk,
    input  logic       en,
    input  logic       cal_bypass,
    input  logic       req,
    output logic       bias_en,
    output logic       ca_rst,
    output logic       trim_sense,
    output logic       smp,
    output logic       force_window,
    output logic       comp_rst,
    output logic       comp_dj,
    output logic       comp_par,
    output logic [5:0] trim,
    output logic       sel,
    output logic       en_sensor,
    output logic       en_ref,
    output logic       cal_done,
    output logic       valid
);

    typedef enum logic [2:0] {OFF, SETTLE, SEARCH, SWAP, RUN, RELEASE} state_t;

    state_t state;
    logic [1:0] en_sync;
    logic [3:0] tick;
    logic [7:0] frames;
    logic [2:0] bit_index;
    logic       step_second;
    logic [5:0] code;
    logic       bypass;
    logic [1:0] overloads;
    logic [3:0] quiet;
    logic       armed;
    logic [1:0] bypass_sync;

    // rising-edge phases, valid for the tick that starts at the edge
    logic p_sense, p_force, p_trim, p_dj, p_tick8;
    // falling-edge phases, valid from the middle of a tick
    logic n_tick3to7, n_tick7, n_tick8;
    logic req_at_12, req_low_early, req_high_late;

    wire [3:0] next_tick = tick + 4'd1;
    wire frame_end = tick == 4'd15;
    wire searching = state == SEARCH;

    always_ff @(posedge clk or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else en_sync <= {en_sync[0], 1'b1};
    end

    wire running = en_sync[1];

    // tick counter and rising-edge phases
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            tick <= 4'd15;
            p_sense <= 1'b0;
            p_force <= 1'b0;
            p_trim <= 1'b0;
            p_dj <= 1'b0;
            p_tick8 <= 1'b0;
            comp_par <= 1'b0;
        end else if (running) begin
            tick <= next_tick;
            p_sense <= next_tick >= 4'd4 && next_tick <= 4'd7;
            p_force <= next_tick >= 4'd8;
            p_trim <= next_tick >= 4'd4 && next_tick <= 4'd8;
            p_dj <= next_tick == 4'd6 || next_tick == 4'd7;
            p_tick8 <= next_tick == 4'd8;
            if (frame_end) comp_par <= !comp_par;
        end
    end

    // falling-edge phases
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            n_tick3to7 <= 1'b0;
            n_tick7 <= 1'b0;
            n_tick8 <= 1'b0;
        end else if (running) begin
            n_tick3to7 <= tick >= 4'd3 && tick <= 4'd7;
            n_tick7 <= tick == 4'd7;
            n_tick8 <= tick == 4'd8;
        end
    end

    // req arrives through a flop that takes it at each falling clock edge, so a value read here at
    // the end of tick k is req at k + 0.5: the search decision at 11.5, the width limits at 8.5 and 15.5
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            req_at_12 <= 1'b0;
            req_low_early <= 1'b0;
            req_high_late <= 1'b0;
        end else begin
            if (tick == 4'd11) req_at_12 <= req;
            if (tick == 4'd8) req_low_early <= !req;
            if (tick == 4'd15) req_high_late <= req;
        end
    end

    // each phase changes on one edge at a time, so the gates below cannot glitch
    assign smp = p_sense && !n_tick7;
    assign force_window = p_force;
    assign trim_sense = p_trim && !n_tick8;
    assign ca_rst = !(n_tick3to7 && !p_tick8);
    assign comp_rst = ca_rst;
    assign comp_dj = p_dj && !n_tick7 && !searching;

    wire full_width = req_low_early || req_high_late;
    wire overload = full_width && overloads + 2'd1 >= 2'(OVERLOAD_FRAMES) && armed;
    wire search_done = step_second && bit_index == 3'd0;

    state_t next_state;

    always_comb begin
        next_state = state;
        if (frame_end) begin
            case (state)
                OFF: next_state = SETTLE;
                SETTLE: if (frames == 8'(SETTLE_FRAMES - 1)) next_state = state_t'(bypass ? SWAP : SEARCH);
                SEARCH: if (search_done) next_state = SWAP;
                SWAP: next_state = RUN;
                RUN: if (overload) next_state = RELEASE;
                RELEASE: if (frames == 8'(RELEASE_FRAMES - 1)) next_state = RUN;
                default: next_state = OFF;
            endcase
        end
    end

    always_ff @(posedge clk or negedge en) begin
        if (!en) bypass_sync <= 2'b00;
        else bypass_sync <= {bypass_sync[0], cal_bypass};
    end

    // calibration and overload counters, stepped at frame ends
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state <= OFF;
            frames <= 8'd0;
            bit_index <= 3'd5;
            step_second <= 1'b0;
            code <= 6'd32;
            bypass <= 1'b0;
            overloads <= 2'd0;
            quiet <= 4'd0;
            armed <= 1'b0;
            valid <= 1'b0;
        end else if (running && frame_end) begin
            state <= next_state;
            frames <= next_state != state ? 8'd0 : (frames == 8'hff ? frames : frames + 8'd1);
            case (state)
                OFF: bypass <= bypass_sync[1];
                SEARCH: begin
                    step_second <= !step_second;
                    if (step_second) begin
                        // req high at tick 12: the command is above mid-scale, so the trial bit stays
                        if (!req_at_12) code[bit_index] <= 1'b0;
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            code[bit_index - 3'd1] <= 1'b1;
                        end
                    end
                end
                RUN: begin
                    overloads <= full_width ? (overloads == 2'd3 ? 2'd3 : overloads + 2'd1) : 2'd0;
                    quiet <= full_width ? 4'd0 : (quiet == 4'd15 ? 4'd15 : quiet + 4'd1);
                    if (full_width || overload) valid <= 1'b0;
                    else if (quiet + 4'd1 >= 4'(VALID_FRAMES)) begin
                        valid <= 1'b1;
                        armed <= 1'b1;
                    end
                    // release waits for the first capture after the swap, or for the time-out
                    if (frames == 8'(CAPTURE_TIMEOUT_FRAMES - 1)) armed <= 1'b1;
                end
                default: begin
                    overloads <= 2'd0;
                    quiet <= 4'd0;
                    valid <= 1'b0;
                    if (state == SWAP) armed <= 1'b0;
                end
            endcase
        end
    end

    // electrode drive and select follow the next state, so each changes at one edge
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            bias_en <= 1'b0;
            en_ref <= 1'b0;
            en_sensor <= 1'b0;
            sel <= 1'b0;
            cal_done <= 1'b0;
        end else if (running) begin
            bias_en <= 1'b1;
            if (frame_end) begin
                en_ref <= next_state == SETTLE || next_state == SEARCH;
                en_sensor <= next_state == RUN;
                cal_done <= next_state == RUN || next_state == RELEASE;
            end
            // the select moves in the middle of the swap frame, with both pairs idle
            if (tick == 4'd8) sel <= state == SWAP || state == RUN || state == RELEASE;
        end
    end

    assign trim = bypass_sync[1] && state != SEARCH ? 6'd32 : code;

endmodule
