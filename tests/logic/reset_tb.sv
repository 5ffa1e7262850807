`timescale 1ns/1ps

module reset_tb;

    logic       clk = 1'bx;
    logic       rst_n;
    logic       trim = 1'bx;
    logic       dec = 1'bx;
    logic [4:0] code;
    logic [4:0] qcode;
    logic       cmp_clk;
    logic       cmp_rst;
    logic       done;

    trim_engine dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .trim    (trim),
        .dec     (dec),
        .code    (code),
        .qcode   (qcode),
        .cmp_clk (cmp_clk),
        .cmp_rst (cmp_rst),
        .done    (done)
    );

    logic [12:0] outputs;
    logic [12:0] unknown = 13'd0;
    integer     samples = 0;
    integer     index, count;

    assign outputs = {code, qcode, cmp_clk, cmp_rst, done};

    function automatic string output_name(input integer position);
        if (position >= 8)
            return $sformatf("code[%0d]", position - 8);
        else if (position >= 3)
            return $sformatf("qcode[%0d]", position - 3);
        else if (position == 2)
            return "cmp_clk";
        else if (position == 1)
            return "cmp_rst";
        return "done";
    endfunction

    // every unknown or floating bit, by name
    task automatic sample(input string moment);
        for (index = 0; index < 13; index = index + 1)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                $display("UNKNOWN: %s %b %s", output_name(index), outputs[index], moment);
                unknown[index] = 1'b1;
            end
        samples = samples + 1;
    endtask

    initial begin
        // rst_n falls from unknown after time 0, because an initial low
        // would give the asynchronous reset no edge
        #1 rst_n = 1'b0;

        // reset held with clk, trim and dec unknown
        #10 sample("in reset, inputs unknown");
        #200 sample("in reset, inputs unknown");

        // clock running and trim low, reset still held, then released
        clk  = 1'b0;
        trim = 1'b0;
        repeat (4) begin
            #31.25 clk = 1'b1;
            #31.25 clk = 1'b0;
        end
        sample("in reset, trim low");
        rst_n = 1'b1;
        repeat (40) begin
            #31.25 clk = 1'b1;
            #1 sample("after reset, trim low");
            #30.25 clk = 1'b0;
        end

        count = 0;
        for (index = 0; index < 13; index = index + 1)
            count = count + unknown[index];
        $display("summary: samples %0d unknowns %0d", samples, count);
        $finish;
    end

endmodule
