module hawkecho_logic (
    input  wire [3:0]  pins_in,
    output wire [12:0] pins_out
);

    // d_cosim lists each vector most significant bit first, so the instance reads
    // [clk rst_n trim dec] [code4 .. code0 qcode4 .. qcode0 cmp_clk cmp_rst done]
    wire [4:0] code;
    wire [4:0] qcode;
    wire       cmp_clk;
    wire       cmp_rst;
    wire       done;

    trim_engine engine (
        .clk     (pins_in[3]),
        .rst_n   (pins_in[2]),
        .trim    (pins_in[1]),
        .dec     (pins_in[0]),
        .code    (code),
        .qcode   (qcode),
        .cmp_clk (cmp_clk),
        .cmp_rst (cmp_rst),
        .done    (done)
    );

    assign pins_out = {code, qcode, cmp_clk, cmp_rst, done};

endmodule
