// madder model testbench
`timescale 1ns / 1fs

module madder_tb;

    localparam real HALF_PERIOD = 244.140625;
    localparam int INPUT_STEPS = 8;
    localparam real RELEASE = 1000.0;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real iin = 0.0;
    logic [4:0] tr;
    logic [3:0] iu;
    logic [12:0] d;

    real level, amplitude, frequency, window_start, window_end;
    int trim, unit_code, settle, samples, file, trace;
    longint edges_before, edges_now;
    string codes_path, trace_path;

    madder_model dut (.clk(clk), .rst_n(rst_n), .iin(iin), .tr(tr), .iu(iu), .d(d));

    // sample clock
    always #(HALF_PERIOD) clk = ~clk;

    // input current
    // Each value is the sine at the middle of its step, so the held input keeps the tone's phase.
    initial begin
        real step;
        step = 2.0 * HALF_PERIOD / INPUT_STEPS;
        #0;
        forever begin
            iin = level + amplitude * $sin(2.0 * PI * frequency * ($realtime + step / 2) * 1e-9);
            #(step);
        end
    end

    // settings, reset release and code stream
    initial begin
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "madder_tb: no +codes=PATH");
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "madder_tb: no +samples=N");
        if (!$value$plusargs("settle=%d", settle)) settle = 1024;
        if (!$value$plusargs("level=%f", level)) level = 0.0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
        if (!$value$plusargs("trim=%d", trim)) trim = 0;
        if (!$value$plusargs("unit=%d", unit_code)) unit_code = 0;
        if (trim < -16 || trim > 15 || unit_code < -8 || unit_code > 7)
            $fatal(1, "madder_tb: trim %0d or unit code %0d out of range", trim, unit_code);
        tr = 5'(trim);
        iu = 4'(unit_code);
        $display("madder_tb: level %g A, tone %g A at %g Hz, trim %0d, unit code %0d, %0d + %0d samples",
                 level, amplitude, frequency, trim, unit_code, settle, samples);

        file = $fopen(codes_path, "w");
        if (file == 0) $fatal(1, "madder_tb: cannot write %s", codes_path);
        // With +trace=PATH, each sample also gives a line of its code, the ring edges in it and the override.
        // A phase toggles twice in a sample exactly when the sample holds 14 or more ring edges.
        trace = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "madder_tb: cannot write %s", trace_path);
        end
        #(RELEASE) rst_n = 1'b1;

        // read each code just after its launch edge
        // vod is read there too, for the charge balance over the window.
        repeat (settle) @(posedge clk);
        #1;
        edges_before = longint'($floor(dut.events));
        for (int index = 0; index < samples; index++) begin
            @(posedge clk);
            #1;
            if (index == 0) window_start = dut.vod;
            $fdisplay(file, "%0d", $countones(d));
            if (trace != 0) begin
                edges_now = longint'($floor(dut.events));
                $fdisplay(trace, "%0d %0d %0d", $countones(d), edges_now - edges_before, dut.override);
                edges_before = edges_now;
            end
        end
        if (trace != 0) $fclose(trace);
        @(posedge clk);
        #1;
        window_end = dut.vod;
        $fclose(file);
        $display("madder_tb: vod %.12e V at the window start and %.12e V at its end", window_start, window_end);
        $display("madder_tb: wrote %0d codes to %s", samples, codes_path);
        $finish;
    end

endmodule
