`timescale 1ps/1fs

module fogs_dac_core #(
    parameter real REFRESH_PS = 10.0
) (
    input  wire        CLK,
    input  wire        PD,
    input  wire [15:1] T,
    input  wire [3:0]  B,
    output real        IOUTP,
    output real        IOUTN,
    output real        VOUTP,
    output real        VOUTN
);
    localparam int  COUNT = 19;
    localparam int  POINTS = 3 * COUNT + 1;
    localparam real LOAD_OHMS = 75.0;
    // the bench's 2 pF and the 150 fF output wire of fogs_core on each side
    localparam real LOAD_FARADS = 2.15e-12;
    localparam real PS = 1e-12;
    localparam real HALF_FS = 0.0005;
    localparam real NEVER = 1e300;

    // a linear ramp takes 0.8 of its length from 10 to 90 %
    localparam real RAMP_PER_EDGE = 1.25;

    // element parameters, T1 to T15 then B0 to B3, and the currents and conductances in force,
    // which power-down sets to zero
    real current_on [COUNT];
    real conductance_on [COUNT];
    real current [COUNT];
    real conductance [COUNT];
    real instant [COUNT];
    real transition [COUNT];
    real glitch [COUNT];
    real current_sum;
    real conductance_sum;

    // switching record of each element, times in ps
    real share_from [COUNT];
    real share_to [COUNT];
    real ramp_start [COUNT];
    real ramp_stop [COUNT];
    real crossing [COUNT];
    bit  on_from [COUNT];
    bit  on_to [COUNT];

    // breakpoints since the last fall: IOUTP source current just after each, its slope per ps
    // up to the next, the element conductance on IOUTP from each on, and the glitch charge
    // thrown into IOUTP at each (IOUTN takes the negative). The slope is taken at the middle
    // of the segment because a zero edge makes the current a step at a breakpoint.
    int  point_count;
    real point_time [POINTS];
    real point_source [POINTS];
    real point_slope [POINTS];
    real point_conductance [POINTS];
    real point_kick [POINTS];

    // load state at state_time
    real state_time;
    real voltage_p;
    real voltage_n;
    real charge_p;
    real charge_n;

    bit   ready = 1'b0;
    bit   powered = 1'b1;
    bit   clock_enable = 1'b1;
    logic previous_clock = 1'bx;
    event latched;

    // Tasks and functions are static, because Icarus runs automatic ones far slower. None of
    // them waits, so two calls never overlap.

    function string element_name(int k);
        string name;
        if (k < 15)
            name = $sformatf("T%0d", k + 1);
        else
            name = $sformatf("B%0d", k - 15);
        return name;
    endfunction

    // event times sit on the 1 fs grid of the timescale, so a breakpoint and the time at
    // which its process wakes compare equal
    function real quantized(real ps);
        return $floor(ps * 1000.0 + 0.5) / 1000.0;
    endfunction

    function bit finite(real value);
        return value - value == 0.0;
    endfunction

    // share of element k's current on IOUTP at t
    function real share(int k, real t);
        real fraction;
        if (t >= ramp_stop[k])
            fraction = 1.0;
        else if (t <= ramp_start[k])
            fraction = 0.0;
        else
            fraction = (t - ramp_start[k]) / (ramp_stop[k] - ramp_start[k]);
        return share_from[k] + (share_to[k] - share_from[k]) * fraction;
    endfunction

    // element k's conductance loads IOUTP at t
    function bit conducts_p(int k, real t);
        return t >= crossing[k] ? on_to[k] : on_from[k];
    endfunction

    function bit switching(int k);
        return share_from[k] != share_to[k] || on_from[k] != on_to[k];
    endfunction

    // the segment that holds t
    function int point_at(real t);
        int j;
        j = 0;
        while (j + 1 < point_count && point_time[j + 1] <= t + HALF_FS)
            j++;
        return j;
    endfunction

    function real source_p(real t);
        int j;
        j = point_at(t);
        return point_source[j] + point_slope[j] * (t - point_time[j]);
    endfunction

    function real load_conductance(bit positive, real t);
        real on_p;
        on_p = point_conductance[point_at(t)];
        return 1.0 / LOAD_OHMS + (positive ? on_p : conductance_sum - on_p);
    endfunction

    // breakpoints of the elements that switch at this fall, in order
    task collect_points(input real now);
        real t, held;
        point_count = 1;
        point_time[0] = now;
        for (int k = 0; k < COUNT; k++) begin
            if (!switching(k))
                continue;
            for (int which = 0; which < 3; which++) begin
                t = which == 0 ? ramp_start[k] : which == 1 ? ramp_stop[k] : crossing[k];
                if (t > now + HALF_FS) begin
                    point_time[point_count] = t;
                    point_count++;
                end
            end
        end
        for (int i = 1; i < point_count; i++) begin
            held = point_time[i];
            for (int j = i - 1; j >= 0 && point_time[j] > held; j--) begin
                point_time[j + 1] = point_time[j];
                point_time[j] = held;
            end
        end
        for (int i = 1; i < point_count; i++)
            if (point_time[i] - point_time[i - 1] <= HALF_FS) begin
                for (int j = i; j + 1 < point_count; j++)
                    point_time[j] = point_time[j + 1];
                point_count--;
                i--;
            end
    endtask

    task build_points(input real now);
        real held_source, held_conductance, sum, middle, half, on_p;
        int moving [COUNT];
        int moving_count;
        collect_points(now);
        held_source = 0.0;
        held_conductance = 0.0;
        moving_count = 0;
        for (int k = 0; k < COUNT; k++)
            if (switching(k)) begin
                moving[moving_count] = k;
                moving_count++;
            end
            else begin
                held_source += current[k] * share_to[k];
                if (on_to[k])
                    held_conductance += conductance[k];
            end
        for (int j = 0; j < point_count; j++) begin
            sum = held_source;
            middle = held_source;
            on_p = held_conductance;
            half = j + 1 < point_count ? (point_time[j + 1] - point_time[j]) / 2.0 : 0.0;
            for (int m = 0; m < moving_count; m++) begin
                sum += current[moving[m]] * share(moving[m], point_time[j]);
                middle += current[moving[m]] * share(moving[m], point_time[j] + half);
                if (conducts_p(moving[m], point_time[j]))
                    on_p += conductance[moving[m]];
            end
            point_source[j] = sum;
            point_slope[j] = half > 0.0 ? (middle - sum) / half : 0.0;
            point_conductance[j] = on_p;
            point_kick[j] = 0.0;
            for (int m = 0; m < moving_count; m++)
                if (on_from[moving[m]] != on_to[moving[m]] && crossing[moving[m]] - point_time[j] <= HALF_FS
                        && point_time[j] - crossing[moving[m]] <= HALF_FS)
                    point_kick[j] += (on_to[moving[m]] ? 0.5 : -0.5) * glitch[moving[m]];
        end
    endtask

    task kick(input real charge, inout real vp, inout real vn, inout real qp, inout real qn);
        vp += charge / LOAD_FARADS;
        vn -= charge / LOAD_FARADS;
        qp += charge;
        qn -= charge;
    endtask

    // one output over h seconds with the source current a0 + a1 t into G and the load:
    //     C dV/dt = a0 + a1 t - (G + 1/R) V
    // solved in closed form, with the charge that flows into the load network
    task settle(input real a0, input real a1, input real total_conductance, input real h,
                inout real voltage, inout real charge);
        real tau, decay, start, offset, final_voltage, area;
        tau = LOAD_FARADS / total_conductance;
        decay = $exp(-h / tau);
        start = (a0 - a1 * tau) / total_conductance;
        offset = voltage - start;
        final_voltage = start + a1 * h / total_conductance + offset * decay;
        area = start * h + a1 * h * h / (2.0 * total_conductance) + offset * tau * (1.0 - decay);
        charge += LOAD_FARADS * (final_voltage - voltage) + area / LOAD_OHMS;
        voltage = final_voltage;
    endtask

    // load voltages and delivered charges at t (ps), from the committed state, without committing.
    // A glitch charge is in the state from its breakpoint on.
    task load_state(input real t, output real vp, output real vn, output real qp, output real qn);
        real from, to, source, slope, on_p;
        int j;
        from = state_time;
        vp = voltage_p;
        vn = voltage_n;
        qp = charge_p;
        qn = charge_n;
        j = point_at(from);
        while (t - from > HALF_FS) begin
            to = j + 1 < point_count && point_time[j + 1] < t ? point_time[j + 1] : t;
            source = point_source[j] + point_slope[j] * (from - point_time[j]);
            slope = point_slope[j] / PS;
            on_p = point_conductance[j];
            settle(source, slope, 1.0 / LOAD_OHMS + on_p, (to - from) * PS, vp, qp);
            settle(current_sum - source, -slope, 1.0 / LOAD_OHMS + conductance_sum - on_p, (to - from) * PS, vn, qn);
            from = to;
            if (j + 1 < point_count && point_time[j + 1] <= from + HALF_FS) begin
                j++;
                kick(point_kick[j], vp, vn, qp, qn);
            end
        end
    endtask

    task advance(input real t);
        real vp, vn, qp, qn;
        load_state(t, vp, vn, qp, qn);
        voltage_p = vp;
        voltage_n = vn;
        charge_p = qp;
        charge_n = qn;
        state_time = t;
    endtask

    task update_outputs;
        real now;
        now = $realtime;
        advance(now);
        VOUTP = voltage_p;
        VOUTN = voltage_n;
        IOUTP = source_p(now) - (load_conductance(1'b1, now) - 1.0 / LOAD_OHMS) * voltage_p;
        IOUTN = current_sum - source_p(now) - (load_conductance(1'b0, now) - 1.0 / LOAD_OHMS) * voltage_n;
    endtask

    // differential current into the loads once every latched element has switched and settled
    function real settled_difference();
        real source, on_p;
        source = 0.0;
        on_p = 0.0;
        for (int k = 0; k < COUNT; k++) begin
            source += current[k] * share_to[k];
            if (on_to[k])
                on_p += conductance[k];
        end
        return (source / (1.0 / LOAD_OHMS + on_p)
              - (current_sum - source) / (1.0 / LOAD_OHMS + conductance_sum - on_p)) / LOAD_OHMS;
    endfunction

    task read_parameters;
        string path, line, name, extra;
        int file, fields, count, number;
        real i, g, d, e, q;
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "fogs_dac_core: no parameter file, give +parameters=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "fogs_dac_core: cannot open the parameter file %s", path);
        count = 0;
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            if ($sscanf(line, "%s", name) != 1 || name[0] == "#")
                continue;
            fields = $sscanf(line, "%s %f %f %f %f %f %s", name, i, g, d, e, q, extra);
            if (fields != 6)
                $fatal(1, "%s:%0d: expected NAME current_a conductance_s delay_s edge_s glitch_c: %s", path, number, line);
            if (count == COUNT)
                $fatal(1, "%s:%0d: more than %0d elements", path, number, COUNT);
            if (name != element_name(count))
                $fatal(1, "%s:%0d: element %s where %s belongs", path, number, name, element_name(count));
            if (!finite(i) || !finite(g) || !finite(d) || !finite(e) || !finite(q))
                $fatal(1, "%s:%0d: a value is not finite", path, number);
            if (d < 0.0 || e < 0.0)
                $fatal(1, "%s:%0d: negative delay or edge", path, number);
            if (d < e * RAMP_PER_EDGE / 2.0)
                $fatal(1, "%s:%0d: delay %g s is below 0.625 of the edge %g s, so the edge would start before the CLK fall",
                       path, number, d, e);
            current_on[count] = i;
            conductance_on[count] = g;
            instant[count] = d;
            transition[count] = e;
            glitch[count] = q;
            count++;
        end
        $fclose(file);
        if (count != COUNT)
            $fatal(1, "%s: %0d elements, not %0d", path, count, COUNT);
    endtask

    // the bias turns off and on at once, so currents and conductances step and the loads follow
    task set_power(input bit on);
        real now;
        now = $realtime;
        if (ready)
            advance(now);
        powered = on;
        current_sum = 0.0;
        conductance_sum = 0.0;
        for (int k = 0; k < COUNT; k++) begin
            current[k] = on ? current_on[k] : 0.0;
            conductance[k] = on ? conductance_on[k] : 0.0;
            current_sum += current[k];
            conductance_sum += conductance[k];
        end
        if (ready) begin
            build_points(now);
            update_outputs();
            -> latched;
        end
    endtask

    // the ramp is centred on the switching instant, and a ramp still running at the
    // fall restarts from where it stands
    task latch;
        logic [COUNT-1:0] inputs;
        real now;
        bit target;
        now = $realtime;
        inputs = {B, T};
        advance(now);
        for (int k = 0; k < COUNT; k++) begin
            if (inputs[k] === 1'b1 || inputs[k] === 1'b0)
                target = inputs[k];
            else begin
                $error("fogs_dac_core: %s is %b at the CLK fall, held at %0d", element_name(k), inputs[k], on_to[k]);
                target = on_to[k];
            end
            share_from[k] = share(k, now);
            on_from[k] = conducts_p(k, now);
            share_to[k] = target;
            on_to[k] = target;
            crossing[k] = quantized(now + instant[k] / PS);
            ramp_start[k] = quantized(now + (instant[k] - RAMP_PER_EDGE / 2.0 * transition[k]) / PS);
            ramp_stop[k] = quantized(now + (instant[k] + RAMP_PER_EDGE / 2.0 * transition[k]) / PS);
        end
        build_points(now);
        kick(point_kick[0], voltage_p, voltage_n, charge_p, charge_n);
        update_outputs();
        -> latched;
    endtask

    // start settled with every element on IOUTN
    initial begin
        read_parameters();
        set_power(PD !== 1'b1);
        for (int k = 0; k < COUNT; k++) begin
            share_from[k] = 0.0;
            share_to[k] = 0.0;
            on_from[k] = 1'b0;
            on_to[k] = 1'b0;
            ramp_start[k] = 0.0;
            ramp_stop[k] = 0.0;
            crossing[k] = 0.0;
        end
        state_time = $realtime;
        build_points(state_time);
        voltage_p = 0.0;
        voltage_n = current_sum / load_conductance(1'b0, state_time);
        charge_p = 0.0;
        charge_n = 0.0;
        ready = 1'b1;
        if (powered != (PD !== 1'b1))
            set_power(PD !== 1'b1);
        update_outputs();
    end

    // only a fall from 1 to 0 latches, so the clock's first value at time 0 does not.
    // The driver's clock gate takes PD while CLK is low, so no fall latches in power-down.
    always @(CLK) begin
        if (ready && previous_clock === 1'b1 && CLK === 1'b0 && clock_enable)
            latch();
        previous_clock = CLK;
        if (CLK === 1'b0)
            clock_enable = PD !== 1'b1;
    end

    always @(PD) begin
        if (CLK === 1'b0)
            clock_enable = PD !== 1'b1;
        if (PD !== 1'b0 && PD !== 1'b1)
            $error("fogs_dac_core: PD is %b, taken as low", PD);
        if (ready && powered != (PD !== 1'b1))
            set_power(PD !== 1'b1);
    end

    // outputs follow every breakpoint, and every REFRESH_PS in between when it is positive
    initial begin : refresh
        real now, wake;
        int j;
        wait (ready);
        forever begin
            now = $realtime;
            j = point_at(now);
            wake = j + 1 < point_count ? point_time[j + 1] : NEVER;
            if (REFRESH_PS > 0.0 && now + REFRESH_PS < wake)
                wake = now + REFRESH_PS;
            if (wake >= NEVER)
                @(latched);
            else begin
                fork : sleep
                    #(wake - now);
                    @(latched);
                join_any
                disable sleep;
            end
            update_outputs();
        end
    end
endmodule

module fogs_dac #(
    parameter real REFRESH_PS = 10.0
) (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       PD,
    input  wire       FORMAT,
    input  wire [7:0] D,
    output real       IOUTP,
    output real       IOUTN,
    output real       VOUTP,
    output real       VOUTN
);
    wire [15:1] T;
    wire [3:0]  B;

    fogs_encoder encoder (.CLK(CLK), .RST_N(RST_N), .PD(PD), .FORMAT(FORMAT), .D(D), .T(T), .B(B));

    fogs_dac_core #(.REFRESH_PS(REFRESH_PS)) core (
        .CLK(CLK), .PD(PD), .T(T), .B(B), .IOUTP(IOUTP), .IOUTN(IOUTN), .VOUTP(VOUTP), .VOUTN(VOUTN)
    );
endmodule
