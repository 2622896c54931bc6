// Trim search testbench
`timescale 1ns/1ps

module trim_sar_tb;

    localparam real Period = 488.28125;
    localparam real Step = 5e-9;
    localparam int SearchLimit = 2000;

    logic        clk = 1'b0;
    logic        por_n = 1'b0;
    logic        start = 1'b0;
    logic        rst_n = 1'b0;
    logic [12:0] d;
    logic [4:0]  tr;
    logic        busy;
    logic        done;
    real         iin = 0.0;

    madder_model modulator (.clk(clk), .rst_n(rst_n), .iin(iin), .tr(tr), .iu(4'd0), .d(d));
    trim_sar dut (.clk(clk), .por_n(por_n), .start(start), .rst_n(rst_n), .d(d),
                  .tr(tr), .busy(busy), .done(done));

    always #(Period / 2) clk = ~clk;

    int failures = 0;
    int cases = 0;
    int edges = 0;
    int cycles;
    int search_cycles = 0;

    always @(posedge clk)
        edges++;

    // Report one case
    task automatic report(input string name, input bit pass, input string detail);
        cases++;
        if (!pass)
            failures++;
        $display("case %s %s %s", name, pass ? "pass" : "FAIL", detail);
    endtask

    // Wait a number of clock cycles
    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Pulse start for two cycles
    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
    endtask

    // Wait for the search to end and count the cycles since the start
    task automatic finish_search(input int first, output bit finished);
        while (!busy && edges - first < 10) begin
            @(posedge clk);
            #1;
        end
        while (busy && edges - first < SearchLimit) begin
            @(posedge clk);
            #1;
        end
        cycles = edges - first;
        finished = done && !busy;
    endtask

    // Start a search and wait for done
    task automatic search(output bit finished);
        int first;
        first = edges;
        pulse_start();
        finish_search(first, finished);
    endtask

    // Check the code against an offset
    // Pass within one trim step (5 nA). The sixth step leaves at most half a step when its sums are exact,
    // but the integrator and ring state at the ends of each 256-code sum can tip a nearly balanced pair
    // towards the neighbour. An offset beyond the range must end at that end.
    function automatic real residue_of(input real offset, input logic [4:0] code);
        return offset + $signed(code) * Step;
    endfunction

    function automatic bit cancels(input real offset, input logic [4:0] code);
        real residue;
        residue = residue_of(offset, code);
        if (offset > 15 * Step + Step / 2)
            return $signed(code) == -16;
        if (offset < -15 * Step - Step / 2)
            return $signed(code) == 15;
        return residue <= Step && residue >= -Step;
    endfunction

    // Run one offset case
    task automatic offset_case(input string name, input real offset);
        bit finished;
        real residue;
        string detail;
        bit pass;
        iin = offset;
        search(finished);
        pass = finished && cancels(offset, tr);
        residue = residue_of(offset, tr);
        detail = $sformatf("offset_na=%.3f code=%0d residue_na=%.3f cycles=%0d", offset * 1e9,
                           $signed(tr), residue * 1e9, cycles);
        report(name, pass, detail);
    endtask

    initial begin
        bit finished;
        bit pass;
        int first;
        logic [4:0] held;

        $display("bench = trim_sar_tb");

        // Hold power-on reset with start high
        start = 1'b1;
        wait_cycles(4);
        por_n = 1'b1;
        wait_cycles(4);
        rst_n = 1'b1;
        wait_cycles(40);
        pass = !busy && !done && tr == 5'd0;
        start = 1'b0;

        // Let the modulator run without a start
        for (int i = 0; i < 2000; i++) begin
            @(posedge clk);
            #1;
            pass &= !busy && !done && tr == 5'd0;
        end
        report("no_search_without_start", pass, $sformatf("code=%0d", $signed(tr)));

        // Search offsets over the trim range
        offset_case("zero", 0.0);
        search_cycles = cycles;
        offset_case("top_end", 80e-9);
        offset_case("bottom_end", -75e-9);
        offset_case("positive_37", 37e-9);
        offset_case("negative_52", -52e-9);
        offset_case("positive_61", 61e-9);
        offset_case("half_step", 12.5e-9);
        offset_case("negative_small", -2.4e-9);
        offset_case("positive_small", 2.6e-9);
        offset_case("negative_68", -68.8e-9);
        offset_case("positive_73", 73.3e-9);
        offset_case("beyond_top", 95e-9);
        offset_case("beyond_bottom", -90e-9);

        // Search twice in a row
        offset_case("first_search", 23e-9);
        offset_case("second_search", -41e-9);

        // Keep the code through a modulator reset when idle
        held = tr;
        @(negedge clk) rst_n = 1'b0;
        wait_cycles(10);
        pass = tr == held && done && !busy;
        @(negedge clk) rst_n = 1'b1;
        wait_cycles(40);
        pass &= tr == held && done && !busy;
        report("reset_after_search", pass, $sformatf("code=%0d held=%0d", $signed(tr), $signed(held)));

        // Abort a search by a modulator reset
        iin = 47e-9;
        pulse_start();
        wait_cycles(400);
        pass = busy && !done;
        @(negedge clk) rst_n = 1'b0;
        wait_cycles(4);
        pass &= !busy && !done && tr == held;
        wait_cycles(10);
        @(negedge clk) rst_n = 1'b1;
        for (int i = 0; i < 2000; i++) begin
            @(posedge clk);
            #1;
            pass &= !busy && !done && tr == held;
        end
        report("reset_in_search", pass, $sformatf("code=%0d held=%0d", $signed(tr), $signed(held)));

        // Search after the aborted one
        offset_case("search_after_abort", 47e-9);

        // Ignore a start during a modulator reset
        held = tr;
        @(negedge clk) rst_n = 1'b0;
        pulse_start();
        wait_cycles(10);
        @(negedge clk) rst_n = 1'b1;
        pass = 1'b1;
        for (int i = 0; i < 100; i++) begin
            @(posedge clk);
            #1;
            pass &= !busy && done && tr == held;
        end
        report("start_in_reset", pass, $sformatf("code=%0d busy=%b", $signed(tr), busy));

        // Ignore a start while busy
        iin = 18e-9;
        first = edges;
        pulse_start();
        wait_cycles(700);
        pulse_start();
        finish_search(first, finished);
        pass = finished && cycles == search_cycles && cancels(18e-9, tr);
        report("start_while_busy", pass, $sformatf("code=%0d cycles=%0d expected=%0d", $signed(tr), cycles,
                                                   search_cycles));

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
