// Sequencer wrapper for d_cosim

`timescale 1ns / 1ps

// Pack the ports into one input and one output vector, because d_cosim maps vectors by position
module fuse_seq_cosim (
    input  logic [9:0]  pins_in,
    output logic [12:0] pins_out
);

    fuse_seq sequencer (
        .clk        (pins_in[9]),
        .por_n      (pins_in[8]),
        .comp       (pins_in[7]),
        .pgood      (pins_in[6]),
        .trim_ovr_en(pins_in[5]),
        .trim_ovr   (pins_in[4:0]),
        .sense_en   (pins_out[12]),
        .sel        (pins_out[11:7]),
        .trim       (pins_out[6:2]),
        .bleed      (pins_out[1]),
        .ready      (pins_out[0])
    );

endmodule
