`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, because vlnggen reorders ports
module silpend_ctrl_cosim (
    input  wire [3:0]  din,
    output wire [28:0] dout
);

    silpend_ctrl ctrl (
        .clk(din[3]),
        .en(din[2]),
        .cal_bypass(din[1]),
        .req(din[0]),
        .bias_en(dout[28]),
        .ca_short(dout[27]),
        .ca_sense(dout[26]),
        .ca_sense_b(dout[25]),
        .ca_plate(dout[24]),
        .ca_plate_b(dout[23]),
        .trim_plate(dout[22:17]),
        .trim_offset(dout[16]),
        .sel_sensor(dout[15]),
        .sel_reference(dout[14]),
        .comp_rst(dout[13]),
        .comp_dj(dout[12]),
        .comp_par(dout[11]),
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
