module channel (
    input  logic       clk,
    input  logic       cmp_clk,
    input  logic       cmp_rst,
    input  logic [4:0] code,
    input  logic [4:0] qcode,
    output logic       dec
);

    localparam integer DECISIONS = 40;

    // nulls, offsets and noise in steps of each code
    real    in_phase_null;
    real    in_phase_offset;
    real    in_phase_sigma;
    integer in_phase_seed;
    real    quadrature_null;
    real    quadrature_offset;
    real    quadrature_sigma;
    integer quadrature_seed;

    logic                   directed;
    logic [DECISIONS-1:0]   pattern;

    integer                 edges;
    integer                 released;
    integer                 count;
    logic [DECISIONS-1:0]   stream;
    logic [5*DECISIONS-1:0] codes;
    logic [5*DECISIONS-1:0] qcodes;

    real    in_phase_part;
    real    quadrature_part;
    real    difference;
    integer clock;
    logic   decision;

    initial begin
        in_phase_null     = 0.0;
        in_phase_offset   = 0.0;
        in_phase_sigma    = 0.0;
        in_phase_seed     = 1;
        quadrature_null   = 0.0;
        quadrature_offset = 0.0;
        quadrature_sigma  = 0.0;
        quadrature_seed   = 2;
        directed          = 1'b0;
        pattern           = '0;
        edges             = 0;
        released          = -1;
        count             = 0;
        stream            = '0;
        codes             = '0;
        qcodes            = '0;
        dec               = 1'bx;
    end

    task automatic place(input real position, input real shift, input real spread,
                         input real quadrature_position, input real quadrature_shift,
                         input real quadrature_spread);
        in_phase_null     = position;
        in_phase_offset   = shift;
        in_phase_sigma    = spread;
        quadrature_null   = quadrature_position;
        quadrature_offset = quadrature_shift;
        quadrature_sigma  = quadrature_spread;
        directed          = 1'b0;
    endtask

    // votes in time order, decision 0 in bit 0
    task automatic replay(input logic [DECISIONS-1:0] votes);
        pattern  = votes;
        directed = 1'b1;
    endtask

    // called on the falling clock edge where trim rises, so the next rising edge is clock 8
    task automatic start();
        edges    = 7;
        released = -1;
        count    = 0;
        stream   = '0;
        codes    = '0;
        qcodes   = '0;
    endtask

    // supply at a clock edge: ramps centred on clock 0 (rise) and clock 8 (fall)
    function automatic integer level(input integer at);
        if (at == 0 || at == 8)
            return 0;
        return (at < 8) ? 1 : -1;
    endfunction

    function automatic integer slope(input integer at);
        if (at == 0)
            return 1;
        return (at == 8) ? -1 : 0;
    endfunction

    // blocking, so the engine's outputs that change on this edge see the new count
    always @(posedge clk)
        edges = edges + 1;

    always @(negedge cmp_rst)
        released = edges % 16;

    // the detector compares the output at its decision with the output at the release:
    // an in-phase part that follows the supply's level and a quadrature part that follows its slope
    always @(posedge cmp_clk) begin
        clock           = edges % 16;
        in_phase_part   = in_phase_null + in_phase_offset - code
                          + in_phase_sigma * $dist_normal(in_phase_seed, 0, 1000) / 1000.0;
        quadrature_part = quadrature_null + quadrature_offset - qcode
                          + quadrature_sigma * $dist_normal(quadrature_seed, 0, 1000) / 1000.0;

        if (directed)
            decision = (count < DECISIONS) ? pattern[count] : 1'b0;
        else if (released < 0 || ^{code, qcode} === 1'bx)
            decision = 1'bx;
        else begin
            difference = in_phase_part * (level(clock) - level(released))
                         + quadrature_part * (slope(clock) - slope(released));
            decision = (difference > 0.0);
        end

        if (count < DECISIONS) begin
            stream[count]        = decision;
            codes[5*count +: 5]  = code;
            qcodes[5*count +: 5] = qcode;
        end
        count = count + 1;
        dec <= decision;
    end

    // drive the decision unknown outside the cmp_clk pulse, so that a sample
    // taken at any other clock leaves an unknown in the code
    always @(negedge cmp_clk)
        dec <= 1'bx;

endmodule
