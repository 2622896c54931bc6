// Trim search around the model
`timescale 1ns/1ps

module trim_search_tb;

    localparam real Period = 488.28125;
    localparam int SearchLimit = 4000;

    logic        clk = 1'b0;
    logic        por_n = 1'b0;
    logic        start = 1'b0;
    logic        rst_n = 1'b0;
    logic [12:0] d;
    logic [4:0]  tr;
    logic        busy;
    logic        done;

    // The model's offset parameter carries every input offset, so the input stays open.
    madder_model modulator (.clk(clk), .rst_n(rst_n), .iin(0.0), .tr(tr), .iu(4'd0), .d(d));
    trim_sar dut (.clk(clk), .por_n(por_n), .start(start), .rst_n(rst_n), .d(d),
                  .tr(tr), .busy(busy), .done(done));

    always #(Period / 2) clk = ~clk;

    initial begin
        int cycles;

        $display("bench = trim_search_tb");

        // release power-on reset, then the modulator
        repeat (4) @(negedge clk);
        por_n = 1'b1;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (40) @(negedge clk);

        // pulse start for two cycles
        start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;

        // wait for done
        cycles = 2;
        while (!(done && !busy) && cycles < SearchLimit) begin
            @(negedge clk);
            cycles++;
        end
        if (!(done && !busy))
            $fatal(1, "trim_search_tb: no done within %0d cycles", SearchLimit);
        $display("cycles = %0d", cycles);
        $display("trim_code = %0d", $signed(tr));
        $finish(0);
    end

endmodule
