`timescale 1ns/1ps

module trim_engine_tb;

    localparam integer DECISIONS = 20;

    // edges from the start to done, then edges checked with done high
    localparam integer SEARCH_EDGES = 321;
    localparam integer FINISHED_EDGES = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim = 1'b0;
    logic [4:0] code;
    logic       dec;
    logic       cmp_clk;
    logic       cmp_rst;
    logic       done;

    trim_engine dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .trim    (trim),
        .dec     (dec),
        .code    (code),
        .cmp_clk (cmp_clk),
        .cmp_rst (cmp_rst),
        .done    (done)
    );

    channel plant (
        .cmp_clk (cmp_clk),
        .code    (code),
        .dec     (dec)
    );

    // 16 MHz
    always #31.25 clk = ~clk;

    integer failures = 0;
    integer searches = 0;
    integer decisions = 0;
    integer patterns = 0;

    // problems of the current search, reported as one failure
    integer problems = 0;
    string  first_problem;

    task automatic fail(input string message);
        if (problems == 0)
            first_problem = message;
        problems = problems + 1;
    endtask

    task automatic report(input string label);
        if (problems > 0) begin
            failures = failures + 1;
            $display("FAIL: %s: %s (%0d of its checks failed)", label, first_problem, problems);
        end
        problems = 0;
    endtask

    // reference search: keep a bit on three or four rises of its four, clear it on a tie or less
    function automatic logic [4:0] reference_code(input logic [19:0] stream, input integer taken);
        logic [4:0] result;
        integer position, first, ones;
        result = 5'd0;
        for (position = 4; position >= 0; position = position - 1) begin
            first = 4 * (4 - position);
            if (taken < first + 4)
                return result | (5'd1 << position);
            ones = stream[first] + stream[first + 1] + stream[first + 2] + stream[first + 3];
            if (ones >= 3)
                result = result | (5'd1 << position);
        end
        return result;
    endfunction

    function automatic string in_time_order(input logic [19:0] stream);
        string text;
        integer index;
        text = "";
        for (index = 0; index < DECISIONS; index = index + 1)
            text = {text, stream[index] ? "1" : "0"};
        return text;
    endfunction

    // one search, from the edge that samples trim high to trim low again,
    // with the outputs checked after every edge
    task automatic search(output logic [4:0] result);
        integer edge_count, clock, period;
        logic [4:0] held;
        string where;

        plant.clear();
        @(negedge clk) trim = 1'b1;

        for (edge_count = 0; edge_count < SEARCH_EDGES + FINISHED_EDGES; edge_count = edge_count + 1) begin
            @(posedge clk);
            #1;
            clock  = (edge_count + 8) % 16;
            period = (edge_count + 8) / 16;
            where  = $sformatf("clock %0d of period %0d", clock, period);

            if (edge_count < SEARCH_EDGES) begin
                if (cmp_clk !== (clock == 7 && period >= 1))
                    fail($sformatf("%s: cmp_clk %b", where, cmp_clk));
                if (cmp_rst !== (clock >= 12 && clock <= 14))
                    fail($sformatf("%s: cmp_rst %b", where, cmp_rst));
                if (done !== 1'b0)
                    fail($sformatf("%s: done %b before the end", where, done));
            end else begin
                if (edge_count == SEARCH_EDGES)
                    held = code;
                if (done !== 1'b1)
                    fail($sformatf("%s: done %b after the end", where, done));
                if (cmp_clk !== 1'b0 || cmp_rst !== 1'b1)
                    fail($sformatf("%s: detector not parked (cmp_clk %b cmp_rst %b)", where, cmp_clk, cmp_rst));
                if (code !== held)
                    fail($sformatf("%s: code moved from %05b to %05b after done", where, held, code));
            end
        end
        result = code;

        @(negedge clk) trim = 1'b0;
        @(posedge clk);
        #1;
        if (done !== 1'b0 || cmp_clk !== 1'b0 || cmp_rst !== 1'b1)
            fail($sformatf("trim low left done %b cmp_clk %b cmp_rst %b", done, cmp_clk, cmp_rst));
        repeat (2) @(posedge clk);

        searches  = searches + 1;
        decisions = decisions + plant.count;
    endtask

    // the engine against the reference fed the same decisions, bit for bit,
    // at the end and at every decision
    task automatic compare(input logic [4:0] result);
        integer index;
        logic [4:0] expected;

        if (plant.count != DECISIONS)
            fail($sformatf("%0d decisions", plant.count));

        expected = reference_code(plant.stream, DECISIONS);
        if (result !== expected)
            fail($sformatf("code %05b, reference %05b, decisions %s",
                           result, expected, in_time_order(plant.stream)));

        for (index = 0; index < DECISIONS && index < plant.count; index = index + 1) begin
            expected = reference_code(plant.stream, index);
            if (plant.codes[5*index +: 5] !== expected)
                fail($sformatf("decision %0d taken at code %05b, reference %05b",
                               index, plant.codes[5*index +: 5], expected));
        end
    endtask

    real    offsets [0:3];
    real    sigmas [0:3];
    integer position, offset_index, sigma_index, bit_index, votes, background_index, index;
    integer ones, ideal;
    logic [4:0] backgrounds [0:1];
    logic [4:0] found, expected;
    logic [19:0] stream;
    string label;

    initial begin
        // the largest noise makes decisions within a code or two of the null random
        offsets[0] = -2.6;
        offsets[1] = -0.3;
        offsets[2] = 0.4;
        offsets[3] = 1.7;
        sigmas[0]  = 0.0;
        sigmas[1]  = 0.3;
        sigmas[2]  = 1.0;
        sigmas[3]  = 3.0;
        backgrounds[0] = 5'b10101;
        backgrounds[1] = 5'b01010;
        plant.seed = 20240611;

        #100;
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // every null at every offset and noise level
        for (sigma_index = 0; sigma_index < 4; sigma_index = sigma_index + 1)
            for (offset_index = 0; offset_index < 4; offset_index = offset_index + 1)
                for (position = 0; position <= 31; position = position + 1) begin
                    label = $sformatf("null %0d offset %0.1f noise %0.1f",
                                      position, offsets[offset_index], sigmas[sigma_index]);
                    plant.place(position, offsets[offset_index], sigmas[sigma_index]);
                    search(found);
                    compare(found);

                    // without noise the result is also known outright
                    if (sigmas[sigma_index] == 0.0) begin
                        ideal = 0;
                        for (index = 1; index <= 31; index = index + 1)
                            if (index < position + offsets[offset_index])
                                ideal = index;
                        if (found !== ideal[4:0])
                            fail($sformatf("code %0d, ideal %0d", found, ideal));
                    end
                    report(label);
                end

        // every vote pattern on every bit, the other bits unanimous
    // (labels give a bit's votes in time order)
        for (background_index = 0; background_index < 2; background_index = background_index + 1)
            for (bit_index = 4; bit_index >= 0; bit_index = bit_index - 1)
                for (votes = 0; votes < 16; votes = votes + 1) begin
                    for (index = 0; index < DECISIONS; index = index + 1)
                        if (index / 4 == 4 - bit_index)
                            stream[index] = votes[3 - index % 4];
                        else
                            stream[index] = backgrounds[background_index][4 - index / 4];

                    ones = votes[0] + votes[1] + votes[2] + votes[3];
                    expected = backgrounds[background_index];
                    expected[bit_index] = (ones >= 3);

                    label = $sformatf("votes %04b on bit %0d over %05b",
                                      votes[3:0], bit_index, backgrounds[background_index]);
                    plant.replay(stream);
                    search(found);
                    compare(found);
                    if (found !== expected)
                        fail($sformatf("code %05b, expected %05b", found, expected));
                    report(label);
                    patterns = patterns + 1;
                end

        $display("summary: searches %0d decisions %0d patterns %0d failures %0d",
                 searches, decisions, patterns, failures);
        $finish;
    end

endmodule
