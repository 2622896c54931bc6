// Offset trim search

module trim_sar (
    input  logic        clk,
    input  logic        por_n,
    input  logic        start,
    input  logic        rst_n,
    input  logic [12:0] d,
    output logic [4:0]  tr,
    output logic        busy,
    output logic        done
);

    localparam int Marks = 13;
    localparam int Settle = 32;
    localparam int Discard = 16;
    localparam int BitLength = 128;
    localparam int FinalLength = 256;

    localparam int CodeWidth = $clog2(Marks + 1);
    localparam int SumWidth = $clog2(FinalLength * Marks + 1);
    localparam int CountWidth = $clog2(Discard + FinalLength);
    localparam int DistanceWidth = $clog2(FinalLength * Marks / 2 + 1);

    // Keep a bit while the sum is at most a mean of 6.5 codes
    localparam logic [SumWidth-1:0] BitThreshold = SumWidth'(BitLength * Marks / 2);
    localparam logic [SumWidth-1:0] FinalCentre = SumWidth'(FinalLength * Marks / 2);

    typedef enum logic [1:0] {
        Idle,
        Settling,
        Bits,
        Final
    } state_t;

    typedef enum logic [1:0] {
        Centre,
        Lower,
        Upper
    } candidate_t;

    state_t                    state;
    candidate_t                candidate;
    logic [4:0]                code;
    logic [4:0]                saved;
    logic [4:0]                centre;
    logic [4:0]                best;
    logic [DistanceWidth-1:0]  best_distance;
    logic [2:0]                bit_index;
    logic [CountWidth-1:0]     count;
    logic [SumWidth-1:0]       sum;

    logic [1:0]                start_sync;
    logic                      start_last;
    logic [1:0]                run_sync;

    // Drive the held code in two's complement
    assign tr = code ^ 5'b10000;
    assign busy = state != Idle;

    // Count the marks of this sample
    logic [CodeWidth-1:0] marks;
    always_comb begin
        marks = '0;
        for (int i = 0; i < Marks; i++)
            marks = marks + CodeWidth'(d[i]);
    end

    // Add the sample to the running sum
    logic [SumWidth-1:0] total;
    assign total = sum + SumWidth'(marks);

    // Keep the trial bit at or below midscale
    logic keep;
    assign keep = total <= BitThreshold;

    // Measure the final candidate against the centre
    logic [DistanceWidth-1:0] distance;
    assign distance = DistanceWidth'(total > FinalCentre ? total - FinalCentre : FinalCentre - total);

    // Step through the window
    logic measuring;
    logic window_end;
    assign measuring = count >= CountWidth'(Discard);
    assign window_end = state == Bits ? count == CountWidth'(Discard + BitLength - 1)
                                      : count == CountWidth'(Discard + FinalLength - 1);

    // Choose the next final candidate
    logic       has_lower;
    logic       has_upper;
    assign has_lower = centre != 5'd0;
    assign has_upper = centre != 5'd31;

    // Synchronise the control inputs
    // start and rst_n can come from pins, so each passes two flip-flops first. The start history is
    // reset high, so that a start held high through power-on is not taken as a request.
    logic start_request;
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            start_sync <= 2'b11;
            start_last <= 1'b1;
            run_sync <= 2'b00;
        end else begin
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];
            run_sync <= {run_sync[0], rst_n};
        end
    end
    assign start_request = start_sync[1] && !start_last;

    // Search
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            state <= Idle;
            candidate <= Centre;
            code <= 5'b10000;
            saved <= 5'b10000;
            centre <= 5'b10000;
            best <= 5'b10000;
            best_distance <= '0;
            bit_index <= '0;
            count <= '0;
            sum <= '0;
            done <= 1'b0;
        end else if (state != Idle && !run_sync[1]) begin
            // restore the code held before an aborted search
            state <= Idle;
            code <= saved;
            count <= '0;
            sum <= '0;
        end else begin
            case (state)
                Idle: begin
                    if (start_request && run_sync[1]) begin
                        state <= Settling;
                        saved <= code;
                        count <= '0;
                        done <= 1'b0;
                    end
                end

                Settling: begin
                    count <= count + 1'b1;
                    if (count == CountWidth'(Settle - 1)) begin
                        state <= Bits;
                        code <= 5'b10000;
                        bit_index <= 3'd4;
                        count <= '0;
                        sum <= '0;
                    end
                end

                Bits: begin
                    count <= count + 1'b1;
                    if (measuring)
                        sum <= total;
                    if (window_end) begin
                        count <= '0;
                        sum <= '0;

                        // set the next trial bit, or start the final step
                        if (bit_index == 3'd0) begin
                            state <= Final;
                            candidate <= Centre;
                            code[0] <= keep;
                            centre <= {code[4:1], keep};
                        end else begin
                            code[bit_index] <= keep;
                            code[bit_index - 1'b1] <= 1'b1;
                            bit_index <= bit_index - 1'b1;
                        end
                    end
                end

                Final: begin
                    count <= count + 1'b1;
                    if (measuring)
                        sum <= total;
                    if (window_end) begin
                        count <= '0;
                        sum <= '0;

                        // keep the candidate nearest the centre, the earliest on a tie
                        if (candidate == Centre || distance < best_distance) begin
                            best <= code;
                            best_distance <= distance;
                        end

                        // try the lower and upper neighbours inside the range
                        if (candidate == Centre && has_lower) begin
                            candidate <= Lower;
                            code <= centre - 1'b1;
                        end else if (candidate != Upper && has_upper) begin
                            candidate <= Upper;
                            code <= centre + 1'b1;
                        end else begin
                            state <= Idle;
                            done <= 1'b1;
                            code <= candidate == Centre || distance < best_distance ? code : best;
                        end
                    end
                end

                default: state <= Idle;
            endcase
        end
    end

endmodule
