`timescale 1ns / 1ps

module silpend_ctrl #(
    parameter int SETTLE_FRAMES = 16,
    parameter int SWAP_FRAMES = 2,
    parameter int RELEASE_FRAMES = 32,
    parameter int OVERLOAD_FRAMES = 3,
    parameter int VALID_FRAMES = 8,
    parameter int CAPTURE_TIMEOUT_FRAMES = 256,
    parameter int RAMP_FRAMES = 2,
    parameter int HISTORY_FRAMES = 2
) (
    input  logic       clk,
    input  logic       en,
    input  logic       cal_bypass,
    input  logic       req,
    output logic       bias_en,
    output logic       ca_short,
    output logic       ca_sense,
    output logic       ca_plate,
    output logic [5:0] trim_plate,
    output logic       trim_offset,
    output logic       sel_sensor,
    output logic       sel_reference,
    output logic       comp_reset,
    output logic       comp_sense,
    output logic       comp_hold,
    output logic       comp_parity,
    output logic       comp_sample_odd,
    output logic       comp_sample_even,
    output logic       comp_merge_odd,
    output logic       comp_merge_even,
    output logic       comp_read_odd,
    output logic       comp_read_even,
    output logic       pwm_sense,
    output logic       pwm_hold,
    output logic       pwm_force,
    output logic       pwm_clear,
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
    logic [5:0] trim;
    logic       bypass;
    logic [1:0] bypass_sync;
    logic [1:0] overloads;
    logic [3:0] quiet;
    logic       armed;
    logic [2:0] ramp_frames;
    logic       parity;

    wire [3:0] next_tick = tick + 4'd1;
    wire frame_end = tick == 4'd15;
    wire running = en_sync[1];
    wire searching = state == SEARCH;
    // an actuator ramps its electrode, so the front end stays in reset and the d branch off; the d
    // branch stays off for two more frames, until its history holds real samples again
    wire hold = ramp_frames > 3'(HISTORY_FRAMES);
    wire d_off = searching || ramp_frames != 3'd0;

    always_ff @(posedge clk or negedge en) begin
        if (!en) en_sync <= 2'b00;
        else en_sync <= {en_sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            tick <= 4'd15;
            parity <= 1'b0;
        end else if (running) begin
            tick <= next_tick;
            if (frame_end) parity <= !parity;
        end
    end

    // phase windows in half ticks: 7 is tick 3.5, 16 is tick 8.0
    logic w_short, w_sense, w_plate, w_trim;

    silpend_phase #(.RISE(16), .FALL(7)) short_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_short));
    silpend_phase #(.RISE(7), .FALL(16)) sense_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_sense));
    silpend_phase #(.RISE(17), .FALL(7)) plate_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_plate));
    silpend_phase #(.RISE(8), .FALL(17)) trim_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_trim));

    // charge amplifier: reset while off and for the ramp frames; held states change at frame ends,
    // where short and plate are on and sense is off, so the gating cannot cut a phase
    wire active = running && state != OFF && !hold;
    assign ca_short = !active || w_short;
    assign ca_sense = active && w_sense;
    assign ca_plate = !active || w_plate;

    // trim plates step with the sense edge; code 32 steps the offset plate the other way
    wire trim_step = active && w_trim;
    assign trim_plate = trim & {6{trim_step}};
    assign trim_offset = !trim_step;

    // compensator and pulse-width generator
    logic w_reset, w_comp_sense, w_join, w_sample, w_merge, w_read;
    logic w_pwm_sense, w_hold, w_force, w_count;

    silpend_phase #(.RISE(17), .FALL(7)) reset_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_reset));
    silpend_phase #(.RISE(8), .FALL(16)) comp_sense_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_comp_sense));
    silpend_phase #(.RISE(9), .FALL(17)) join_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_join));
    silpend_phase #(.RISE(1), .FALL(15)) sample_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_sample));
    silpend_phase #(.RISE(1), .FALL(6)) merge_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_merge));
    silpend_phase #(.RISE(9), .FALL(16)) read_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_read));
    silpend_phase #(.RISE(8), .FALL(15)) pwm_sense_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_pwm_sense));
    silpend_phase #(.RISE(15), .FALL(0)) hold_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_hold));
    silpend_phase #(.RISE(16), .FALL(0)) force_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_force));
    silpend_phase #(.RISE(8), .FALL(0)) count_window (.clk, .reset_n(en), .running, .tick, .next_tick, .phase(w_count));

    // compensator: in reset for the ramp frames; the d branch joins sum at tick 4.5 (hold falls, a read
    // phase rises) in frames with d on, so that the charge amplifier restores the d capacitor's draw
    // with the sense step, and half a tick after sense so that out does not rail; the two history
    // groups take turns by frame parity, and parity moves at the frame end, before the phases that
    // it selects
    assign comp_reset = !active || w_reset;
    assign comp_sense = active && w_comp_sense;
    assign comp_hold = !(active && !d_off && w_join);
    assign comp_parity = parity;
    assign comp_sample_odd = parity && w_sample;
    assign comp_sample_even = !parity && w_sample;
    assign comp_merge_odd = parity && w_merge;
    assign comp_merge_even = !parity && w_merge;
    assign comp_read_odd = active && !d_off && parity && w_read;
    assign comp_read_even = active && !d_off && !parity && w_read;
    // pulse-width generator: sense sets req and pre-discharges the ramp, hold samples at 7.5, force
    // lets the crossing end req, clear resets the ramp and ends req at full width; clear must rise no
    // later than hold falls, because the cell parts the plate from the ramp first
    assign pwm_sense = w_pwm_sense;
    assign pwm_hold = w_hold;
    assign pwm_force = w_force;
    assign pwm_clear = !w_count;

    // req comes through a hysteresis bridge and two flops: taken at tick 12.0 for the search,
    // at 8.5 and 15.5 for the full-width flags, each read one half tick or more later
    logic req_12_first, req_12, low_first, low_late, high_first, high_late;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            req_12_first <= 1'b0;
            req_12 <= 1'b0;
            low_late <= 1'b0;
            high_late <= 1'b0;
        end else begin
            if (next_tick == 4'd12) req_12_first <= req;
            if (next_tick == 4'd13) req_12 <= req_12_first;
            if (next_tick == 4'd9) low_late <= low_first;
            if (next_tick == 4'd0) high_late <= high_first;
        end
    end

    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            low_first <= 1'b0;
            high_first <= 1'b0;
        end else begin
            if (tick == 4'd8) low_first <= !req;
            if (tick == 4'd15) high_first <= req;
        end
    end

    // the low flag leaves the synchroniser at 9.0 and counts in its own frame; the high flag
    // leaves at 16.0 and counts in the next one; ramp frames count neither
    wire full_width = !hold && (low_late || high_late);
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
                SWAP: if (frames == 8'(SWAP_FRAMES - 1)) next_state = RUN;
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

    // each search step keeps its trial bit while req is high at tick 12, which means the command is
    // above mid-scale, and sets the next bit on trial
    logic [5:0] next_code;

    always_comb begin
        next_code = code;
        if (searching && step_second) begin
            if (!req_12) next_code[bit_index] = 1'b0;
            if (bit_index != 3'd0) next_code[bit_index - 3'd1] = 1'b1;
        end
    end

    wire next_en_ref = next_state == SETTLE || next_state == SEARCH;
    wire next_en_sensor = next_state == RUN;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state <= OFF;
            frames <= 8'd0;
            bit_index <= 3'd5;
            step_second <= 1'b0;
            code <= 6'd32;
            trim <= 6'd32;
            bypass <= 1'b0;
            overloads <= 2'd0;
            quiet <= 4'd0;
            armed <= 1'b0;
            valid <= 1'b0;
            ramp_frames <= 3'd0;
            en_ref <= 1'b0;
            en_sensor <= 1'b0;
            cal_done <= 1'b0;
        end else if (running && frame_end) begin
            state <= next_state;
            frames <= next_state != state ? 8'd0 : (frames == 8'hff ? frames : frames + 8'd1);
            en_ref <= next_en_ref;
            en_sensor <= next_en_sensor;
            cal_done <= next_state == RUN || next_state == RELEASE;
            if (next_en_ref != en_ref || next_en_sensor != en_sensor) ramp_frames <= 3'(RAMP_FRAMES + HISTORY_FRAMES);
            else if (ramp_frames != 3'd0) ramp_frames <= ramp_frames - 3'd1;
            code <= next_code;
            // the trim moves only at frame ends, where every plate is at rest
            trim <= bypass_sync[1] && next_state != SEARCH ? 6'd32 : next_code;
            case (state)
                OFF: bypass <= bypass_sync[1];
                SEARCH: begin
                    step_second <= !step_second;
                    if (step_second && bit_index != 3'd0) bit_index <= bit_index - 3'd1;
                end
                RUN: if (!hold) begin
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
                    // the swap and the end of release both clear the arming
                    armed <= 1'b0;
                end
            endcase
        end
    end

    // the select moves at tick 8 of the last swap frame, with both pairs idle and the front end
    // in reset; the reference switch opens a half tick before the sensor switch closes
    always_ff @(posedge clk or negedge en) begin
        if (!en) sel_reference <= 1'b1;
        else if (running && tick == 4'd7) sel_reference <= !(state == SWAP && frames == 8'(SWAP_FRAMES - 1) || state == RUN || state == RELEASE);
    end

    always_ff @(negedge clk or negedge en) begin
        if (!en) sel_sensor <= 1'b0;
        else if (running && tick == 4'd8) sel_sensor <= !sel_reference;
    end

    always_ff @(posedge clk or negedge en) begin
        if (!en) bias_en <= 1'b0;
        else if (running) bias_en <= 1'b1;
    end

endmodule
