// Trim search reset test
`timescale 1ns/1ps

module trim_sar_reset_tb;

    localparam real Period = 488.28125;
    localparam int Cycles = 4000;

    logic        clk = 1'b0;
    logic        por_n = 1'b1;
    logic        start = 1'bx;
    logic        rst_n = 1'bx;
    logic [12:0] d = 'x;
    logic [4:0]  tr;
    logic        busy;
    logic        done;

    trim_sar dut (.clk(clk), .por_n(por_n), .start(start), .rst_n(rst_n), .d(d),
                  .tr(tr), .busy(busy), .done(done));

    always #(Period / 2) clk = ~clk;

    int unknowns = 0;
    int checked = 0;
    int seed = 7;

    // Drive random marks after reset, a quarter period after each edge
    always @(posedge clk)
        if (por_n === 1'b1)
            d <= #(Period / 4) 13'($random(seed));

    // Check every output at each clock once reset is asserted
    // Outputs are read just before each rising edge, so that every register has settled.
    always @(negedge clk) begin
        if (checked > 0 || por_n === 1'b0) begin
            checked++;
            if ((^{tr, busy, done}) === 1'bx) begin
                unknowns++;
                if (unknowns <= 5)
                    $display("unknown at cycle %0d: tr=%b busy=%b done=%b", checked, tr, busy, done);
            end
        end
    end

    initial begin
        $display("bench = trim_sar_reset_tb");

        // Assert power-on reset with every other input unknown
        #(Period * 1.3) por_n = 1'b0;
        #(Period * 3) por_n = 1'b1;
        start = 1'b0;
        rst_n = 1'b0;
        #(Period * 8) rst_n = 1'b1;

        // Run a search, a modulator reset within it, and a second search
        #(Period * 50) start = 1'b1;
        #(Period * 4) start = 1'b0;
        #(Period * 600) rst_n = 1'b0;
        #(Period * 6) rst_n = 1'b1;
        #(Period * 40) start = 1'b1;
        #(Period * 4) start = 1'b0;

        wait (checked >= Cycles);
        $display("cycles = %0d", checked);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
