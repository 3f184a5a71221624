`timescale 1ps/1fs

module encoder_tb;
    localparam real PERIOD = 5000.0;
    localparam real CHECK_DELAY = 2000.0;
    localparam real DATA_DELAY = 3500.0;
    localparam real UNIT = 4e-3 / 255.0;
    localparam real TOLERANCE = 1e-3 * UNIT;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic [7:0] D = 8'd0;
    real        IOUTP, IOUTN, VOUTP, VOUTN;

    fogs_dac dut (
        .CLK(CLK), .RST_N(RST_N), .D(D),
        .IOUTP(IOUTP), .IOUTN(IOUTN), .VOUTP(VOUTP), .VOUTN(VOUTN)
    );

    // rising edges at 2.5 ns + n periods, falling edges at n periods
    always #(PERIOD / 2) CLK = ~CLK;

    int failures = 0;
    int checks = 0;

    // code that T and B must show, and code that the outputs must carry; reset
    // and the register edge are followed here from the testbench's own signals,
    // which never move at a clock edge
    int shown = 0;
    int carried = 0;

    always @(posedge CLK or negedge RST_N)
        shown = RST_N === 1'b1 ? D : 0;

    always @(negedge CLK)
        carried = shown;

    function automatic logic [18:0] elements(int code);
        logic [18:0] levels;
        for (int k = 1; k <= 15; k++)
            levels[k - 1] = (code >> 4) >= k;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            levels[15 + bit_index] = (code >> bit_index) & 1;
        return levels;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check_elements(string when);
        logic [18:0] expected, seen;
        expected = elements(shown);
        seen = {dut.B, dut.T};
        checks++;
        if ($isunknown(seen)) begin
            failures++;
            $display("mismatch at %0t (%s), code %0d: T %b B %b hold X or Z", $realtime, when, shown, dut.T, dut.B);
        end
        else if (seen !== expected) begin
            failures++;
            $display("mismatch at %0t (%s), code %0d: T %b B %b, expected T %b B %b",
                     $realtime, when, shown, dut.T, dut.B, expected[14:0], expected[18:15]);
        end
    endtask

    // IOUTP and IOUTN long after the last falling edge, so every edge has settled
    task automatic check_currents(string when);
        real positive, negative;
        positive = carried * UNIT;
        negative = (255 - carried) * UNIT;
        checks++;
        if (magnitude(IOUTP - positive) > TOLERANCE || magnitude(IOUTN - negative) > TOLERANCE) begin
            failures++;
            $display("mismatch at %0t (%s), code %0d: IOUTP %.6e A IOUTN %.6e A, expected %.6e A and %.6e A",
                     $realtime, when, carried, IOUTP, IOUTN, positive, negative);
        end
    endtask

    task automatic check(string when);
        check_elements(when);
        check_currents(when);
    endtask

    // one period from a rising edge: the checks come 0.5 ns before the falling
    // edge, which then latches what T and B show, and D moves 1 ns after that
    // edge, as in the clocked testbenches of the macrocell
    task automatic cycle(int code, string when);
        @(posedge CLK);
        #(CHECK_DELAY) check(when);
        #(DATA_DELAY - CHECK_DELAY) D = code;
    endtask

    int codes [256];

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // reset from the start; the nonblocking assignment lands once the
        // register waits for its edge
        RST_N <= 1'b0;

        #100 check("reset before the first clock");
        #900 D = 8'd255;
        #1 check("reset before the first clock");

        // reset holds code 0 against full scale on D
        repeat (3) cycle(255, "held in reset");

        // release as D moves
        @(posedge CLK);
        #(CHECK_DELAY) check("held in reset");
        #(DATA_DELAY - CHECK_DELAY) RST_N = 1'b1;
        D = 8'd0;

        // ascending ramp, then descending
        for (int code = 1; code < 256; code++)
            cycle(code, "ascending ramp");
        for (int code = 254; code >= 0; code--)
            cycle(code, "descending ramp");

        // full-scale steps
        for (int step = 0; step < 8; step++)
            cycle(step % 2 ? 0 : 255, "full-scale steps");

        // every code once in a scrambled order; 167 is odd, so the map is a
        // permutation, and neighbours differ by 167
        for (int index = 0; index < 256; index++)
            codes[index] = (index * 167 + 89) % 256;
        for (int index = 0; index < 128; index++)
            cycle(codes[index], "permutation");

        // asynchronous reset 1.3 ns after a rising edge, away from every clock edge
        @(posedge CLK);
        #1300 RST_N = 1'b0;
        #1 check("reset asserted");
        #(DATA_DELAY - 1301) D = codes[128];
        repeat (2) cycle(codes[128], "held in reset");

        @(posedge CLK);
        #(CHECK_DELAY) check("held in reset");
        #(DATA_DELAY - CHECK_DELAY) RST_N = 1'b1;
        for (int index = 129; index < 256; index++)
            cycle(codes[index], "permutation");

        // two more periods bring the last code to the outputs
        repeat (2) cycle(0, "flush");

        $display("encoder bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
