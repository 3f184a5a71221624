`timescale 1ps/1fs

module encoder_tb;
    localparam real PERIOD = 5000.0;
    localparam real CHECK_DELAY = 2000.0;
    localparam real DATA_DELAY = 3500.0;
    localparam real UNIT = 4e-3 / 255.0;
    localparam real TOLERANCE = 1e-3 * UNIT;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       PD = 1'b0;
    logic       FORMAT = 1'b0;
    logic [7:0] D = 8'd0;
    real        IOUTP, IOUTN, VOUTP, VOUTN;

    fogs_dac dut (
        .CLK(CLK), .RST_N(RST_N), .PD(PD), .FORMAT(FORMAT), .D(D),
        .IOUTP(IOUTP), .IOUTN(IOUTN), .VOUTP(VOUTP), .VOUTN(VOUTN)
    );

    // rising edges at 2.5 ns + n periods, falling edges at n periods
    always #(PERIOD / 2) CLK = ~CLK;

    int failures = 0;
    int checks = 0;

    // code that T and B must show, and code that the outputs must carry, followed here
    // from the testbench's own signals, which never move at a clock edge. The register
    // is cleared by RST_N and by PD, and the first rising edge after power-down
    // registers code 0. The driver takes PD while CLK is low and latches nothing in
    // power-down, where the outputs carry no current.
    int shown = 0;
    int carried = 0;
    bit awake = 1'b0;
    bit driver_enabled = 1'b1;

    function automatic int registered(logic [7:0] data, logic format);
        return format ? data ^ 8'h80 : data;
    endfunction

    always @(posedge CLK)
        if (PD !== 1'b1) begin
            shown = RST_N === 1'b1 && awake ? registered(D, FORMAT) : 0;
            awake = 1'b1;
        end

    always @(negedge RST_N)
        shown = 0;

    always @(posedge PD) begin
        shown = 0;
        awake = 1'b0;
    end

    always @(CLK or PD)
        if (CLK === 1'b0)
            driver_enabled = PD !== 1'b1;

    always @(negedge CLK)
        if (driver_enabled)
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
        string state;
        if (PD === 1'b1) state = " in power-down";
        else             state = "";
        positive = PD === 1'b1 ? 0.0 : carried * UNIT;
        negative = PD === 1'b1 ? 0.0 : (255 - carried) * UNIT;
        checks++;
        if (magnitude(IOUTP - positive) > TOLERANCE || magnitude(IOUTN - negative) > TOLERANCE) begin
            failures++;
            $display("mismatch at %0t (%s), code %0d%s: IOUTP %.6e A IOUTN %.6e A, expected %.6e A and %.6e A",
                     $realtime, when, carried, state, IOUTP, IOUTN, positive, negative);
        end
    endtask

    task automatic check(string when);
        check_elements(when);
        check_currents(when);
    endtask

    // the code that T and B must show, against what the testbench means to test
    task automatic expect_shown(int code, string when);
        checks++;
        if (shown != code) begin
            failures++;
            $display("testbench at %0t (%s): follows code %0d, expected %0d", $realtime, when, shown, code);
        end
    endtask

    // one period from a rising edge: the checks come 0.5 ns before the falling
    // edge, which then latches what T and B show, and D moves 1 ns after that
    // edge, as in the clocked testbenches of the macrocell. RST_N, PD and FORMAT
    // move with D, after the task returns.
    task automatic cycle(int code, string when);
        @(posedge CLK);
        #(CHECK_DELAY) check(when);
        #(DATA_DELAY - CHECK_DELAY) D = code;
    endtask

    // power-down for a number of periods with D moving through codes that are never
    // shown, then the first period after exit, which registers code 0 whatever D is
    task automatic power_down(int periods, int wake_code, int next_code, string when);
        PD = 1'b1;
        #1 check_elements({when, ", entry"});
        for (int period = 0; period < periods; period++)
            cycle(period % 2 ? 8'd0 : 8'd255, {when, ", asleep"});
        cycle(wake_code, {when, ", asleep"});
        PD = 1'b0;
        cycle(next_code, {when, ", first period after exit"});
        expect_shown(0, {when, ", first period after exit"});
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

        // straight binary: ascending ramp, then descending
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

        // power-down in mid-stream, straight binary
        cycle(200, "before power-down");
        power_down(6, 77, 131, "power-down");
        cycle(9, "second period after exit");
        expect_shown(131, "second period after exit");
        for (int index = 0; index < 16; index++)
            cycle(codes[index], "after power-down");

        // two's complement: D[7] inverted at the register, so D from 128 up to 127
        // steps through every code
        FORMAT = 1'b1;
        for (int code = 0; code < 256; code++)
            cycle((code + 128) % 256, "two's complement ramp");
        for (int index = 0; index < 256; index++)
            cycle(codes[index], "two's complement permutation");

        // power-down in two's complement, where the first code after exit is still
        // code 0 and not mid-scale
        power_down(5, 0, 0, "two's complement power-down");
        cycle(250, "second period after exit");
        expect_shown(128, "second period after exit");
        for (int index = 16; index < 32; index++)
            cycle(codes[index], "after power-down");

        // reset taken and released in power-down
        FORMAT = 1'b0;
        cycle(180, "before reset in power-down");
        PD = 1'b1;
        cycle(255, "power-down before reset");
        RST_N = 1'b0;
        repeat (2) cycle(255, "reset in power-down");
        RST_N = 1'b1;
        power_down(2, 99, 60, "reset released in power-down");
        cycle(33, "second period after exit");
        expect_shown(60, "second period after exit");

        // power-down taken in reset and left after it
        RST_N = 1'b0;
        cycle(140, "reset before power-down");
        power_down(0, 140, 141, "power-down in reset");
        cycle(142, "second period after exit");
        expect_shown(0, "second period after exit, still in reset");
        RST_N = 1'b1;
        cycle(143, "first period after reset");
        expect_shown(142, "first period after reset");
        for (int index = 32; index < 48; index++)
            cycle(codes[index], "after reset");

        // two more periods bring the last code to the outputs
        repeat (2) cycle(0, "flush");

        $display("encoder bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
