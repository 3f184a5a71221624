`timescale 1ps/1ps

// d_cosim maps one input and one output vector, most significant bit first
module fogs_encoder_cosim (
    input  logic [9:0]  pins,      // D[7:0], RST_N, CLK
    output logic [18:0] elements   // T[15:1], B[3:0]
);
    fogs_encoder encoder (
        .CLK  (pins[0]),
        .RST_N(pins[1]),
        .D    (pins[9:2]),
        .T    (elements[18:4]),
        .B    (elements[3:0])
    );
endmodule
