`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, because vlnggen reorders ports; the output
// vector is kept within 32 bits, because wider ones came out of ngspice's verilator shim with
// their upper bits copied from the lowest ones
module silpend_ctrl_cosim (
    input  wire [3:0]  din,
    output wire [30:0] dout
);

    silpend_ctrl ctrl (
        .clk(din[3]),
        .en(din[2]),
        .cal_bypass(din[1]),
        .req(din[0]),
        .bias_en(dout[30]),
        .ca_short(dout[29]),
        .ca_sense(dout[28]),
        .ca_plate(dout[27]),
        .trim_plate(dout[26:21]),
        .trim_offset(dout[20]),
        .sel_sensor(dout[19]),
        .sel_reference(dout[18]),
        .comp_reset(dout[17]),
        .comp_sense(dout[16]),
        .comp_hold(dout[15]),
        .comp_parity(dout[14]),
        .comp_sample_odd(dout[13]),
        .comp_sample_even(dout[12]),
        .comp_merge_odd(dout[11]),
        .comp_merge_even(dout[10]),
        .comp_read_odd(dout[9]),
        .comp_read_even(dout[8]),
        .pwm_sense(dout[7]),
        .pwm_hold(dout[6]),
        .pwm_force(dout[5]),
        .pwm_clear(dout[4]),
        .en_sensor(dout[3]),
        .en_ref(dout[2]),
        .cal_done(dout[1]),
        .valid(dout[0])
    );

endmodule
