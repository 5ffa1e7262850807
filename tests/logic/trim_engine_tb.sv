`timescale 1ns/1ps

module trim_engine_tb;

    localparam integer PHASE_DECISIONS = 20;
    localparam integer DECISIONS = 40;

    // edges counted from the one that samples trim high (clock 8 of period 0)
    localparam integer IN_PHASE_END = 321;
    localparam integer FIRST_IN_PHASE_BIT = 65;
    localparam integer FIRST_QUADRATURE_BIT = 394;
    localparam integer DONE_EDGE = 650;
    localparam integer FINISHED_EDGES = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim = 1'b0;
    logic [4:0] code;
    logic [4:0] qcode;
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
        .qcode   (qcode),
        .cmp_clk (cmp_clk),
        .cmp_rst (cmp_rst),
        .done    (done)
    );

    channel plant (
        .clk     (clk),
        .cmp_clk (cmp_clk),
        .cmp_rst (cmp_rst),
        .code    (code),
        .qcode   (qcode),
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

    // bits resolved up to and including an edge, four decisions each
    function automatic integer taken_by(input integer edge_count, input integer first_bit);
        integer bits;
        bits = 0;
        while (bits < 5 && edge_count >= first_bit + 64 * bits)
            bits = bits + 1;
        return 4 * bits;
    endfunction

    function automatic logic bit_edge(input integer edge_count, input integer first_bit);
        return edge_count >= first_bit && edge_count <= first_bit + 256 && (edge_count - first_bit) % 64 == 0;
    endfunction

    function automatic logic [19:0] in_phase_stream();
        return plant.stream[PHASE_DECISIONS-1:0];
    endfunction

    function automatic logic [19:0] quadrature_stream();
        return plant.stream[DECISIONS-1:PHASE_DECISIONS];
    endfunction

    function automatic string in_time_order(input logic [39:0] stream);
        string text;
        integer index;
        text = "";
        for (index = 0; index < DECISIONS; index = index + 1) begin
            if (index == PHASE_DECISIONS)
                text = {text, " "};
            text = {text, stream[index] ? "1" : "0"};
        end
        return text;
    endfunction

    function automatic string where(input integer clock, input integer period);
        return $sformatf("clock %0d of period %0d", clock, period);
    endfunction

    // one search, from the edge that samples trim high to trim low again,
    // with every output checked after every edge
    task automatic search(output logic [4:0] result, output logic [4:0] quadrature_result);
        integer edge_count, clock, period;
        logic expected_clk, expected_rst;
        logic [4:0] expected_code, expected_qcode;

        @(negedge clk) begin
            trim = 1'b1;
            plant.start();
        end

        for (edge_count = 0; edge_count < DONE_EDGE + FINISHED_EDGES; edge_count = edge_count + 1) begin
            @(posedge clk);
            #1;
            clock  = (edge_count + 8) % 16;
            period = (edge_count + 8) / 16;

            // the detector stays in reset from the end of the in-phase search to the
            // first quadrature release, and after done
            expected_clk = (clock == 7 && period >= 1 && period <= 20)
                           || (clock == 0 && period >= 22 && period <= 41);
            if (edge_count < IN_PHASE_END)
                expected_rst = (clock >= 12 && clock <= 14);
            else if (period == 20 || (period == 21 && clock < 8) || edge_count >= DONE_EDGE)
                expected_rst = 1'b1;
            else
                expected_rst = (clock >= 5 && clock <= 7);
            if (edge_count >= DONE_EDGE)
                expected_clk = 1'b0;

            // the reference moves only where a bit ends
            if (edge_count == 0 || bit_edge(edge_count, FIRST_IN_PHASE_BIT))
                expected_code = reference_code(in_phase_stream(), taken_by(edge_count, FIRST_IN_PHASE_BIT));
            if (edge_count == 0 || bit_edge(edge_count, FIRST_QUADRATURE_BIT))
                expected_qcode = reference_code(quadrature_stream(), taken_by(edge_count, FIRST_QUADRATURE_BIT));

            if (cmp_clk !== expected_clk)
                fail($sformatf("%s: cmp_clk %b", where(clock, period), cmp_clk));
            if (cmp_rst !== expected_rst)
                fail($sformatf("%s: cmp_rst %b", where(clock, period), cmp_rst));
            if (done !== (edge_count >= DONE_EDGE))
                fail($sformatf("%s: done %b", where(clock, period), done));
            if (code !== expected_code)
                fail($sformatf("%s: code %05b, reference %05b", where(clock, period), code, expected_code));
            if (qcode !== expected_qcode)
                fail($sformatf("%s: qcode %05b, reference %05b", where(clock, period), qcode, expected_qcode));
        end
        result = code;
        quadrature_result = qcode;

        @(negedge clk) trim = 1'b0;
        @(posedge clk);
        #1;
        if (done !== 1'b0 || cmp_clk !== 1'b0 || cmp_rst !== 1'b1)
            fail($sformatf("trim low left done %b cmp_clk %b cmp_rst %b", done, cmp_clk, cmp_rst));
        if (code !== result || qcode !== quadrature_result)
            fail($sformatf("trim low moved the codes to %05b %05b", code, qcode));
        repeat (2) @(posedge clk);

        searches  = searches + 1;
        decisions = decisions + plant.count;
    endtask

    // the engine against the reference fed the same decisions, bit for bit,
    // at the end and at every decision
    task automatic compare(input logic [4:0] result, input logic [4:0] quadrature_result);
        integer index;
        logic [4:0] expected, expected_quadrature;

        if (plant.count != DECISIONS)
            fail($sformatf("%0d decisions", plant.count));

        expected            = reference_code(in_phase_stream(), PHASE_DECISIONS);
        expected_quadrature = reference_code(quadrature_stream(), PHASE_DECISIONS);
        if (result !== expected || quadrature_result !== expected_quadrature)
            fail($sformatf("codes %05b %05b, reference %05b %05b, decisions %s",
                           result, quadrature_result, expected, expected_quadrature,
                           in_time_order(plant.stream)));

        for (index = 0; index < DECISIONS && index < plant.count; index = index + 1) begin
            if (index < PHASE_DECISIONS) begin
                expected            = reference_code(in_phase_stream(), index);
                expected_quadrature = 5'b10000;
            end else begin
                expected            = reference_code(in_phase_stream(), PHASE_DECISIONS);
                expected_quadrature = reference_code(quadrature_stream(), index - PHASE_DECISIONS);
            end
            if (plant.codes[5*index +: 5] !== expected || plant.qcodes[5*index +: 5] !== expected_quadrature)
                fail($sformatf("decision %0d taken at %05b %05b, reference %05b %05b", index,
                               plant.codes[5*index +: 5], plant.qcodes[5*index +: 5],
                               expected, expected_quadrature));
        end
    endtask

    // with no noise the result is known outright
    function automatic logic [4:0] ideal_code(input real threshold);
        integer index, ideal;
        ideal = 0;
        for (index = 1; index <= 31; index = index + 1)
            if (index < threshold)
                ideal = index;
        return ideal[4:0];
    endfunction

    real    offsets [0:3];
    real    sigmas [0:3];
    integer position, offset_index, sigma_index, bit_index, votes, background_index, index;
    integer quadrature_position, quadrature_offset_index, quadrature_sigma_index;
    integer ones, target, phase_index;
    logic [4:0] backgrounds [0:1];
    logic [4:0] found, quadrature_found, expected, expected_quadrature, tested, other;
    logic [39:0] stream;
    string label, phase_name;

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
        plant.in_phase_seed = 20240611;
        plant.quadrature_seed = 7340033;

        #100;
        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // every null of each phase at every offset and noise level, the quadrature
        // null running the other way with its own offset and noise
        for (sigma_index = 0; sigma_index < 4; sigma_index = sigma_index + 1)
            for (offset_index = 0; offset_index < 4; offset_index = offset_index + 1)
                for (position = 0; position <= 31; position = position + 1) begin
                    quadrature_position     = 31 - position;
                    quadrature_offset_index = (offset_index + 1) % 4;
                    quadrature_sigma_index  = (sigma_index + 2) % 4;
                    label = $sformatf("null %0d offset %0.1f noise %0.1f, quadrature null %0d offset %0.1f noise %0.1f",
                                      position, offsets[offset_index], sigmas[sigma_index],
                                      quadrature_position, offsets[quadrature_offset_index],
                                      sigmas[quadrature_sigma_index]);
                    plant.place(position, offsets[offset_index], sigmas[sigma_index],
                                quadrature_position, offsets[quadrature_offset_index],
                                sigmas[quadrature_sigma_index]);
                    search(found, quadrature_found);
                    compare(found, quadrature_found);

                    if (sigmas[sigma_index] == 0.0) begin
                        expected = ideal_code(position + offsets[offset_index]);
                        if (found !== expected)
                            fail($sformatf("code %0d, ideal %0d", found, expected));
                    end
                    if (sigmas[quadrature_sigma_index] == 0.0) begin
                        expected = ideal_code(quadrature_position + offsets[quadrature_offset_index]);
                        if (quadrature_found !== expected)
                            fail($sformatf("qcode %0d, ideal %0d", quadrature_found, expected));
                    end
                    report(label);
                end

        // every vote pattern on every bit of each phase, the other bits unanimous
        // (labels give a bit's votes in time order)
        for (phase_index = 0; phase_index < 2; phase_index = phase_index + 1)
            for (background_index = 0; background_index < 2; background_index = background_index + 1)
                for (bit_index = 4; bit_index >= 0; bit_index = bit_index - 1)
                    for (votes = 0; votes < 16; votes = votes + 1) begin
                        tested = backgrounds[background_index];
                        other  = backgrounds[1 - background_index];
                        for (index = 0; index < DECISIONS; index = index + 1) begin
                            target = (index < PHASE_DECISIONS) ? index : index - PHASE_DECISIONS;
                            if ((index < PHASE_DECISIONS) != (phase_index == 0))
                                stream[index] = other[4 - target / 4];
                            else if (target / 4 == 4 - bit_index)
                                stream[index] = votes[3 - target % 4];
                            else
                                stream[index] = tested[4 - target / 4];
                        end

                        ones = votes[0] + votes[1] + votes[2] + votes[3];
                        tested[bit_index] = (ones >= 3);
                        expected            = (phase_index == 0) ? tested : other;
                        expected_quadrature = (phase_index == 0) ? other : tested;

                        phase_name = (phase_index == 0) ? "in-phase" : "quadrature";
                        label = $sformatf("%s votes %04b on bit %0d over %05b",
                                          phase_name, votes[3:0], bit_index, backgrounds[background_index]);
                        plant.replay(stream);
                        search(found, quadrature_found);
                        compare(found, quadrature_found);
                        if (found !== expected || quadrature_found !== expected_quadrature)
                            fail($sformatf("codes %05b %05b, expected %05b %05b",
                                           found, quadrature_found, expected, expected_quadrature));
                        report(label);
                        patterns = patterns + 1;
                    end

        $display("summary: searches %0d decisions %0d patterns %0d failures %0d",
                 searches, decisions, patterns, failures);
        $finish;
    end

endmodule
