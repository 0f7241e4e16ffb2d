`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, because vlnggen reorders ports
module silpend_ctrl_cosim (
    input  wire [3:0]  din,
    output wire [45:0] dout
);

    silpend_ctrl ctrl (
        .clk(din[3]),
        .en(din[2]),
        .cal_bypass(din[1]),
        .req(din[0]),
        .bias_en(dout[45]),
        .ca_short(dout[44]),
        .ca_sense(dout[43]),
        .ca_sense_b(dout[42]),
        .ca_plate(dout[41]),
        .ca_plate_b(dout[40]),
        .trim_plate(dout[39:34]),
        .trim_offset(dout[33]),
        .sel_sensor(dout[32]),
        .sel_reference(dout[31]),
        .comp_reset(dout[30]),
        .comp_reset_b(dout[29]),
        .comp_sense(dout[28]),
        .comp_sense_b(dout[27]),
        .comp_hold(dout[26]),
        .comp_hold_b(dout[25]),
        .comp_parity(dout[24]),
        .comp_parity_b(dout[23]),
        .comp_sample_odd(dout[22]),
        .comp_sample_odd_b(dout[21]),
        .comp_sample_even(dout[20]),
        .comp_sample_even_b(dout[19]),
        .comp_merge_odd(dout[18]),
        .comp_merge_odd_b(dout[17]),
        .comp_merge_even(dout[16]),
        .comp_merge_even_b(dout[15]),
        .comp_read_odd(dout[14]),
        .comp_read_odd_b(dout[13]),
        .comp_read_even(dout[12]),
        .comp_read_even_b(dout[11]),
        .pwm_sense(dout[10]),
        .pwm_hold(dout[9]),
        .pwm_hold_b(dout[8]),
        .pwm_force(dout[7]),
        .pwm_force_b(dout[6]),
        .pwm_clear(dout[5]),
        .pwm_clear_b(dout[4]),
        .en_sensor(dout[3]),
        .en_ref(dout[2]),
        .cal_done(dout[1]),
        .valid(dout[0])
    );

endmodule
