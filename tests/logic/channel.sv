module channel (
    input  logic       cmp_clk,
    input  logic [4:0] code,
    output logic       dec
);

    real         null_code;
    real         offset;
    real         sigma;
    integer      seed;
    logic        directed;
    logic [19:0] pattern;

    integer      count;
    logic [19:0] stream;
    logic [99:0] codes;

    real         noise;
    logic        decision;

    initial begin
        null_code = 0.0;
        offset    = 0.0;
        sigma     = 0.0;
        seed      = 1;
        directed  = 1'b0;
        pattern   = 20'd0;
        count     = 0;
        stream    = 20'd0;
        codes     = 100'd0;
        dec       = 1'bx;
    end

    task automatic place(input real position, input real shift, input real spread);
        null_code = position;
        offset    = shift;
        sigma     = spread;
        directed  = 1'b0;
    endtask

    // votes in time order, decision 0 in bit 0
    task automatic replay(input logic [19:0] votes);
        pattern  = votes;
        directed = 1'b1;
    endtask

    task automatic clear();
        count  = 0;
        stream = 20'd0;
        codes  = 100'd0;
    endtask

    always @(posedge cmp_clk) begin
        if (directed) begin
            decision = (count < 20) ? pattern[count] : 1'b0;
        end else begin
            // a rise with the supply (keep the bit) below the null, all in codes
            noise    = sigma * $dist_normal(seed, 0, 1000) / 1000.0;
            decision = (code < null_code + offset + noise);
        end

        if (count < 20) begin
            stream[count]       = decision;
            codes[5*count +: 5] = code;
        end
        count = count + 1;
        dec <= decision;
    end

    // drive the decision unknown outside the cmp_clk pulse, so that a sample
    // taken at any other clock leaves an unknown in the code
    always @(negedge cmp_clk)
        dec <= 1'bx;

endmodule
