module trim_engine (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic       dec,
    output logic [4:0] code,
    output logic [4:0] qcode,
    output logic       cmp_clk,
    output logic       cmp_rst,
    output logic       done
);

    typedef enum logic [1:0] {
        IDLE,
        IN_PHASE,
        QUADRATURE,
        FINISHED
    } state_t;

    state_t     state;
    logic [3:0] tick;
    logic [5:0] period;
    logic [4:0] trial;
    logic [2:0] votes;

    logic [3:0] tick_next;
    logic [5:0] period_next;
    logic       bit_end;
    logic       keep;

    assign tick_next   = tick + 4'd1;
    assign period_next = (tick == 4'd15) ? period + 6'd1 : period;

    // a bit ends one clock after its fourth decision: clock 9 of periods 4 to 20
    // in phase, clock 2 of periods 25 to 41 in quadrature
    always_comb begin
        if (state == QUADRATURE)
            bit_end = (tick_next == 4'd2) && (period_next[1:0] == 2'd1) && (period_next != 6'd21);
        else
            bit_end = (tick_next == 4'd9) && (period_next[1:0] == 2'd0) && (period_next != 6'd0);
    end

    // three or four rises keep the bit, a tie clears it
    assign keep = votes[2] | (votes[1] & votes[0]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            tick    <= 4'd0;
            period  <= 6'd0;
            trial   <= 5'd0;
            votes   <= 3'd0;
            code    <= 5'd0;
            qcode   <= 5'd0;
            cmp_clk <= 1'b0;
            cmp_rst <= 1'b1;
            done    <= 1'b0;
        end else if (!trim) begin
            state   <= IDLE;
            cmp_clk <= 1'b0;
            cmp_rst <= 1'b1;
            done    <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    // the start is clock 8 of period 0, with the supply low
                    state   <= IN_PHASE;
                    tick    <= 4'd8;
                    period  <= 6'd0;
                    trial   <= 5'b10000;
                    votes   <= 3'd0;
                    code    <= 5'b10000;
                    qcode   <= 5'b10000;
                    cmp_clk <= 1'b0;
                    cmp_rst <= 1'b0;
                end

                IN_PHASE: begin
                    tick    <= tick_next;
                    period  <= period_next;
                    cmp_clk <= (tick_next == 4'd7);
                    cmp_rst <= (tick_next >= 4'd12) && (tick_next <= 4'd14);

                    if (cmp_clk)
                        votes <= votes + {2'd0, dec};

                    if (bit_end) begin
                        code  <= (keep ? code : code & ~trial) | (trial >> 1);
                        trial <= trial >> 1;
                        votes <= 3'd0;

                        // the detector stays in reset until the first quadrature sample
                        if (period_next == 6'd20) begin
                            state   <= QUADRATURE;
                            trial   <= 5'b10000;
                            cmp_rst <= 1'b1;
                        end
                    end
                end

                QUADRATURE: begin
                    tick    <= tick_next;
                    period  <= period_next;
                    cmp_clk <= (tick_next == 4'd0) && (period_next != 6'd21);

                    // sample at the middle of the fall, decide at the middle of the next rise
                    if (tick_next == 4'd5)
                        cmp_rst <= 1'b1;
                    else if (tick_next == 4'd8)
                        cmp_rst <= 1'b0;

                    if (cmp_clk)
                        votes <= votes + {2'd0, dec};

                    if (bit_end) begin
                        qcode <= (keep ? qcode : qcode & ~trial) | (trial >> 1);
                        trial <= trial >> 1;
                        votes <= 3'd0;

                        if (period_next == 6'd41) begin
                            state   <= FINISHED;
                            cmp_rst <= 1'b1;
                            done    <= 1'b1;
                        end
                    end
                end

                default: begin
                    cmp_clk <= 1'b0;
                    cmp_rst <= 1'b1;
                end
            endcase
        end
    end

endmodule
