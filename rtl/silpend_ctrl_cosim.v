`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, because vlnggen reorders ports
module silpend_ctrl_cosim (
    input  wire [3:0]  din,
    output wire [23:0] dout
);

    silpend_ctrl ctrl (
        .clk(din[3]),
        .en(din[2]),
        .cal_bypass(din[1]),
        .req(din[0]),
        .bias_en(dout[23]),
        .ca_short(dout[22]),
        .ca_sense(dout[21]),
        .ca_sense_b(dout[20]),
        .ca_plate(dout[19]),
        .ca_plate_b(dout[18]),
        .trim_plate(dout[17:12]),
        .trim_offset(dout[11]),
        .sel_sensor(dout[10]),
        .sel_reference(dout[9]),
        .comp_rst(dout[8]),
        .comp_dj(dout[7]),
        .comp_par(dout[6]),
        .pwm_sense(dout[5]),
        .pwm_force(dout[4]),
        .en_sensor(dout[3]),
        .en_ref(dout[2]),
        .cal_done(dout[1]),
        .valid(dout[0])
    );

endmodule
