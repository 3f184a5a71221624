`timescale 1ps/1ps

// one and-or gate per element, kept as a module of its own so that every unary and
// binary output leaves through the same cell and reaches the driver with the same edge
(* keep_hierarchy *)
module fogs_encoder_gate (
    input  logic row,
    input  logic row_below,
    input  logic column,
    output logic element
);
    assign element = row | (row_below & column);
endmodule

module fogs_encoder (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [7:0] D,
    output logic [15:1] T,
    output logic [3:0]  B
);
    logic [7:0] code;

    // input register
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) code <= '0;
        else        code <= D;

    // rows and columns, thermometer of two bits each
    // R[-1] = 1, R[3] = 0 and C[3] = 0
    logic [4:0] row;      // row[a + 1] holds R[a]
    logic [3:0] column;

    assign row[0] = 1'b1;
    assign row[1] = code[7:6] > 2'd0;
    assign row[2] = code[7:6] > 2'd1;
    assign row[3] = code[7:6] > 2'd2;
    assign row[4] = 1'b0;

    assign column[0] = code[5:4] > 2'd0;
    assign column[1] = code[5:4] > 2'd1;
    assign column[2] = code[5:4] > 2'd2;
    assign column[3] = 1'b0;

    // unary element k, k - 1 = 4a + b: T[k] = R[a] | (R[a-1] & C[b])
    for (genvar k = 1; k <= 15; k++) begin : unary
        fogs_encoder_gate gate (
            .row      (row[(k - 1) / 4 + 1]),
            .row_below(row[(k - 1) / 4]),
            .column   (column[(k - 1) % 4]),
            .element  (T[k])
        );
    end

    // binary elements through the same gate
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : binary
        fogs_encoder_gate gate (
            .row      (code[bit_index]),
            .row_below(1'b0),
            .column   (1'b0),
            .element  (B[bit_index])
        );
    end
endmodule
