// madder real-number model
`timescale 1ns / 1fs

module madder_model (
    input  logic        clk,
    input  logic        rst_n,
    input  real         iin,
    input  logic [4:0]  tr,
    input  logic [3:0]  iu,
    output logic [12:0] d
);

    localparam int CELLS = 13;
    localparam int EVENTS = 2 * CELLS;
    localparam int RING_POINTS_MAX = 64;
    // Integrate at least eight times a sample, in ns.
    localparam real TICK = 61.03515625;

    // parameters from the model bench
    real cint, ota_gain, mixer_resistance, offset, noise_rms, noise_band, sample_period;
    real unit_current[CELLS];
    real unit_scale[16];
    real trim_weight[5];
    real ring_vod[RING_POINTS_MAX], ring_freq[RING_POINTS_MAX];
    int ring_points;
    int seed;

    // analog state
    real vod;
    real events;
    real last_time;
    real noise_current;

    // held inputs, constant between updates
    real input_held, feedback_held, trim_held;

    // readout flip-flops
    logic [CELLS-1:0] sample, hold;
    logic rise_now, rise_old, fall_now, fall_old;
    logic override;
    longint p0_count_release;

    // statistics for the run log
    longint out_of_table;
    real lambda;

    // read parameter file
    // Every scalar starts unset, so that a missing line is refused rather than read as zero.
    localparam real UNSET = -1.0e300;

    task automatic load(input string path);
        int file, index, found;
        string key;
        real value;
        int seen_units, seen_scales, seen_weights;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "madder_model: cannot open parameter file %s", path);
        cint = UNSET;
        ota_gain = UNSET;
        mixer_resistance = UNSET;
        offset = UNSET;
        noise_rms = UNSET;
        noise_band = UNSET;
        sample_period = UNSET;
        seed = 0;
        ring_points = 0;
        seen_units = 0;
        seen_scales = 0;
        seen_weights = 0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%s %d %f\n", key, index, value);
            if (found != 3) $fatal(1, "madder_model: unreadable line in %s", path);
            if (key == "cint") cint = value;
            else if (key == "ota_gain") ota_gain = value;
            else if (key == "mixer_resistance") mixer_resistance = value;
            else if (key == "offset") offset = value;
            else if (key == "noise_rms") noise_rms = value;
            else if (key == "noise_band") noise_band = value;
            else if (key == "sample_period") sample_period = value;
            else if (key == "seed") seed = int'(value);
            else if (key == "unit") begin
                if (index < 0 || index >= CELLS) $fatal(1, "madder_model: unit %0d out of range", index);
                unit_current[index] = value;
                seen_units++;
            end else if (key == "unit_scale") begin
                if (index < -8 || index > 7) $fatal(1, "madder_model: unit_scale %0d out of range", index);
                unit_scale[index & 15] = value;
                seen_scales++;
            end else if (key == "trim_weight") begin
                if (index < 0 || index > 4) $fatal(1, "madder_model: trim_weight %0d out of range", index);
                trim_weight[index] = value;
                seen_weights++;
            end else if (key == "ring_vod") begin
                if (index != ring_points || index >= RING_POINTS_MAX)
                    $fatal(1, "madder_model: ring_vod %0d out of order", index);
                ring_vod[index] = value;
            end else if (key == "ring_freq") begin
                if (index != ring_points) $fatal(1, "madder_model: ring_freq %0d out of order", index);
                ring_freq[index] = value;
                ring_points++;
            end else $fatal(1, "madder_model: unknown parameter %s", key);
        end
        $fclose(file);

        // refuse an incomplete or implausible set
        if (cint == UNSET || ota_gain == UNSET || mixer_resistance == UNSET || offset == UNSET
                || noise_rms == UNSET || noise_band == UNSET || sample_period == UNSET || seed == 0)
            $fatal(1, "madder_model: a scalar parameter or the seed is missing from %s", path);
        if (seen_units != CELLS || seen_scales != 16 || seen_weights != 5)
            $fatal(1, "madder_model: %0d units, %0d unit scales and %0d trim weights, where 13, 16 and 5 were expected",
                   seen_units, seen_scales, seen_weights);
        if (ring_points < 3) $fatal(1, "madder_model: %0d ring points, where 3 or more were expected", ring_points);
        for (int k = 1; k < ring_points; k++)
            if (ring_vod[k] <= ring_vod[k-1]) $fatal(1, "madder_model: ring_vod is not rising at point %0d", k);
        if (!(cint > 0.0 && ota_gain > 0.0 && mixer_resistance > 0.0 && sample_period > 0.0 && noise_band > 0.0
                && noise_rms >= 0.0))
            $fatal(1, "madder_model: cint, ota_gain, mixer_resistance, sample_period and noise_band must be positive");
    endtask

    // ring frequency from the table
    // Outside the table the end segments are extended, and the frequency never goes below zero.
    // The search starts from the last segment used, because vod moves little between calls.
    int segment = 0;

    function automatic real frequency(input real v);
        real f;
        while (segment < ring_points - 2 && v > ring_vod[segment+1]) segment++;
        while (segment > 0 && v < ring_vod[segment]) segment--;
        f = ring_freq[segment] + (ring_freq[segment+1] - ring_freq[segment]) * (v - ring_vod[segment])
            / (ring_vod[segment+1] - ring_vod[segment]);
        if (v > ring_vod[ring_points-1]) f = ring_freq[ring_points-1];
        return f > 0.0 ? f : 0.0;
    endfunction

    // unit current of one cell
    function automatic real cell_current(input int index);
        return unit_current[index] * unit_scale[iu];
    endfunction

    // differential feedback of the present marks
    // A mark steers its cell into inn, an empty cell steers into inp.
    function automatic real feedback(input logic [CELLS-1:0] marks);
        real total;
        total = 0.0;
        for (int index = 0; index < CELLS; index++)
            total += marks[index] ? -cell_current(index) : cell_current(index);
        return total;
    endfunction

    // trim current of a code
    function automatic real trim_current(input logic [4:0] code);
        real total;
        total = 0.0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (code[bit_index]) total += trim_weight[bit_index];
        return total;
    endfunction

    // integrator output after a time at constant current
    // The OTA's finite gain leaves vod / gain across the mixer's two resistors in series.
    function automatic real integrate(input real initial_vod, input real current, input real span);
        real tau, target;
        tau = cint * ota_gain * mixer_resistance;
        target = current * ota_gain * mixer_resistance;
        return target + (initial_vod - target) * $exp(-span / tau);
    endfunction

    // advance the state to now
    task automatic advance();
        real span, current, middle, final_vod;
        span = ($realtime - last_time) * 1e-9;
        if (span > 0.0) begin
            current = input_held + offset + trim_held + noise_current + feedback_held;
            middle = integrate(vod, current, span / 2);
            final_vod = integrate(vod, current, span);

            // ring edges by Simpson's rule
            events += EVENTS * span * (frequency(vod) + 4.0 * frequency(middle) + frequency(final_vod)) / 6.0;
            if (final_vod < ring_vod[0] || final_vod > ring_vod[ring_points-1]) out_of_table++;
            vod = final_vod;
        end
        last_time = $realtime;
    endtask

    // refresh the held currents
    task automatic refresh();
        input_held = iin;
        trim_held = trim_current(tr);
        feedback_held = feedback(d);
    endtask

    // tap level of a phase after a number of ring edges
    // Edge m flips stage m mod 13, starting from alternate levels.
    function automatic logic tap(input longint edges, input int phase);
        longint flips;
        flips = (edges - phase + CELLS - 1) / CELLS;
        return logic'((phase % 2) ^ (flips % 2));
    endfunction

    // p0 edge counts since reset release
    function automatic longint p0_edges(input longint edges);
        return (edges + CELLS - 1) / CELLS;
    endfunction

    // loop coefficient at the zero-input operating point
    function automatic real loop_coefficient();
        real low, high, middle, target, slope, mean_unit;
        target = 1.0 / (4.0 * sample_period);
        low = ring_vod[0];
        high = ring_vod[ring_points-1];
        repeat (60) begin
            middle = (low + high) / 2;
            if (frequency(middle) < target) low = middle;
            else high = middle;
        end
        slope = (frequency(middle + 0.025) - frequency(middle - 0.025)) / 0.05;
        mean_unit = 0.0;
        for (int index = 0; index < CELLS; index++) mean_unit += cell_current(index) / CELLS;
        $display("madder_model: zero-input vod %.2f mV, Gm*Kro %.4g Hz/V, mean unit current %.4g A",
                 middle * 1e3, slope, mean_unit);
        return EVENTS * sample_period * slope * 2.0 * mean_unit * sample_period / cint;
    endfunction

    // start up
    string parameter_path;
    initial begin
        if (!$value$plusargs("madder_parameters=%s", parameter_path))
            $fatal(1, "madder_model: no parameter file, give +madder_parameters=PATH");
        load(parameter_path);
        $display("madder_model: %s, Cint %.4g F, OTA gain %.4g, offset %.4g A, in-band noise %.4g A rms (estimate)",
                 parameter_path, cint, ota_gain, offset, noise_rms);
        vod = 0.0;
        events = 0.0;
        last_time = $realtime;
        noise_current = 0.0;
        out_of_table = 0;
        sample = '0;
        hold = '0;
        {rise_now, rise_old, fall_now, fall_old} = '0;
        override = 1'b1;
        p0_count_release = 0;
        refresh();
    end

    // readout registers
    // Reset clears every flip-flop and sets the override, so every mark is high.
    always @(posedge clk or negedge rst_n) begin
        logic [CELLS-1:0] taps;
        logic rose, fell;
        longint edges, p0_since;
        real sigma;

        advance();
        edges = longint'($floor(events));
        if (!rst_n) begin
            sample <= '0;
            hold <= '0;
            {rise_now, rise_old, fall_now, fall_old} <= '0;
            override <= 1'b1;
        end else begin
            for (int phase = 0; phase < CELLS; phase++) taps[phase] = tap(edges, phase);
            sample <= taps;
            hold <= sample;

            // p0 edge counters, each a toggle flip-flop
            // p0 rises on the odd edges after the alternate start and falls on the even ones.
            p0_since = p0_edges(edges);
            rise_now <= logic'(((p0_since + 1) / 2 - (p0_count_release + 1) / 2) % 2);
            fall_now <= logic'((p0_since / 2 - p0_count_release / 2) % 2);
            rise_old <= rise_now;
            fall_old <= fall_now;

            // sticky override from the sample before
            rose = rise_now ^ rise_old;
            fell = fall_now ^ fall_old;
            override <= (rose & fell) | (override & (rose | fell));

            // noise current for the next period
            sigma = noise_rms * $sqrt(1.0 / (2.0 * noise_band * sample_period));
            noise_current = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        end
    end

    // marks
    assign d = (sample ^ hold) | {CELLS{override}};

    // held currents follow every change
    always @(d or tr or iu or iin) begin
        advance();
        refresh();
    end

    // integration ticks
    always begin
        #(TICK);
        advance();
    end

    // edge counters start at reset release, and the loop coefficient is printed there
    always @(posedge rst_n) begin
        advance();
        p0_count_release = p0_edges(longint'($floor(events)));
        lambda = loop_coefficient();
        $display("madder_model: lambda = %.9f at u = %0d", lambda, $signed(iu));
    end

    // report extrapolation at the end
    final begin
        if (out_of_table > 0)
            $display("madder_model: vod left the ring table in %0d steps", out_of_table);
    end

endmodule
