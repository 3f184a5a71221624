`timescale 1ps/1ps

// d_cosim maps one input and one output vector, most significant bit first
module fogs_encoder_cosim (
    input  logic [11:0] pins,      // D[7:0], RST_N, PD, FORMAT, CLK
    output logic [18:0] elements   // T[15:1], B[3:0]
);
    fogs_encoder encoder (
        .CLK   (pins[0]),
        .FORMAT(pins[1]),
        .PD    (pins[2]),
        .RST_N (pins[3]),
        .D     (pins[11:4]),
        .T     (elements[18:4]),
        .B     (elements[3:0])
    );
endmodule
