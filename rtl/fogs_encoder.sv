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

// one and gate per data bit, kept so that D meets this gate before any other cell and
// a toggling D stops here while the register sleeps
(* keep_hierarchy *)
module fogs_encoder_hold (
    input  logic data,
    input  logic enable,
    output logic held
);
    assign held = data & enable;
endmodule

module fogs_encoder (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        FORMAT,
    input  logic [7:0]  D,
    output logic [15:1] T,
    output logic [3:0]  B
);
    logic [7:0] code;

    // register clock, stopped in power-down
    logic register_clock;

    sg13g2_lgcp_1 clock_gate (
        .CLK (CLK),
        .GATE(!PD),
        .GCLK(register_clock)
    );

    // awake falls with PD and rises at the first register edge after exit, so D stays
    // held through that edge and the first code after exit is 0
    logic awake;

    always_ff @(posedge register_clock or posedge PD)
        if (PD) awake <= 1'b0;
        else    awake <= 1'b1;

    logic [7:0] held;

    for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : hold
        fogs_encoder_hold gate (
            .data  (D[bit_index]),
            .enable(awake),
            .held  (held[bit_index])
        );
    end

    // input register, two's complement by inverting the sign bit
    logic [7:0] next_code;

    assign next_code = {awake & (held[7] ^ FORMAT), held[6:0]};

    // cleared by reset and all through power-down
    logic clear_n;

    assign clear_n = RST_N & !PD;

    always_ff @(posedge register_clock or negedge clear_n)
        if (!clear_n) code <= '0;
        else          code <= next_code;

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
