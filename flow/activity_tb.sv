`timescale 1ps/1ps

// activity of the routed netlist for report_power, without delays, so glitches are not counted
module activity_tb;
    localparam int PERIOD = 5000;
    localparam int DATA_DELAY = 1000;
    localparam int WARMUP = 4;
    localparam int MEASURED = 40;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       PD = 1'b0;
    logic       FORMAT = 1'b0;
    logic [7:0] D = 8'd0;
    wire [15:1] T;
    wire [3:0]  B;

    fogs_encoder dut (.CLK(CLK), .RST_N(RST_N), .PD(PD), .FORMAT(FORMAT), .D(D), .T(T), .B(B));

    always #(PERIOD / 2) CLK = ~CLK;

    // the routed netlist must give code 0 in power-down, and otherwise the code
    // registered at the last rising edge, all elements on or all off
    logic [7:0] registered = 8'd0;
    int mismatches = 0;

    always @(posedge CLK)
        registered = PD || !RST_N ? 8'd0 : D;

    always @(negedge CLK)
        if ({T, B} !== (registered ? 19'h7ffff : 19'h0)) begin
            mismatches++;
            $display("activity: T %b B %b at %0d ps, expected code %0d", T, B, $time, registered);
        end

    // D, RST_N and PD move 1 ns after each falling edge, and the window spans whole
    // periods from a rising edge
    initial begin
        string vcd;
        bit powerdown;
        longint start;

        if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE");
        powerdown = $test$plusargs("powerdown");

        for (int period = 0; period < WARMUP + MEASURED; period++) begin
            @(negedge CLK);
            #(DATA_DELAY);
            RST_N = 1'b1;
            D = period % 2 ? 8'd0 : 8'd255;
            if (powerdown && period == 1) PD = 1'b1;
            if (period == WARMUP - 1) begin
                @(posedge CLK);
                start = $time;
                $dumpfile(vcd);
                $dumpvars(0, dut);
            end
        end
        @(posedge CLK);
        $display("activity: %0d periods from %0d ps to %0d ps, PD %b", ($time - start) / PERIOD, start, $time, PD);
        if (mismatches) $fatal(1, "activity: %0d wrong codes from the routed netlist", mismatches);
        $finish;
    end
endmodule
