`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, because vlnggen reorders ports
module silpend_ctrl_cosim (
    input  wire [3:0]  din,
    output wire [18:0] dout
);

    wire [5:0] trim;

    silpend_ctrl ctrl (
        .clk(din[3]),
        .en(din[2]),
        .cal_bypass(din[1]),
        .req(din[0]),
        .bias_en(dout[18]),
        .ca_rst(dout[17]),
        .trim_sense(dout[16]),
        .smp(dout[15]),
        .force_window(dout[14]),
        .comp_rst(dout[13]),
        .comp_dj(dout[12]),
        .comp_par(dout[11]),
        .trim(trim),
        .sel(dout[4]),
        .en_sensor(dout[3]),
        .en_ref(dout[2]),
        .cal_done(dout[1]),
        .valid(dout[0])
    );

    assign dout[10:5] = trim;

endmodule
