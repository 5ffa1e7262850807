import os
import re
import shutil
import subprocess


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ENGINE = os.path.join(ROOT, "rtl", "trim_engine.sv")

TESTBENCH = r"""
`timescale 1ns/1ps
module trim_engine_tb;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic trim = 1'b0;
    logic dec = 1'b0;
    logic [4:0] code, qcode;
    logic cmp_clk, cmp_rst, done;

    trim_engine dut (.clk(clk), .rst_n(rst_n), .trim(trim), .dec(dec), .code(code), .qcode(qcode),
                     .cmp_clk(cmp_clk), .cmp_rst(cmp_rst), .done(done));

    always #31.25 clk = ~clk;

    integer failures = 0;
    integer target, quadrature_target;
    integer decision;
    integer pattern [0:39];
    integer mode;

    // channel: the output rises while a code is below its target, the code in phase
    // for the first 20 decisions and the quadrature code after them
    always @(posedge cmp_clk) begin
        if (mode == 1)
            dec <= pattern[decision];
        else if (decision < 20)
            dec <= (code < target);
        else
            dec <= (qcode < quadrature_target);
        decision = decision + 1;
    end

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL %s at %0t", what, $time);
    endtask

    // one search from the rising edge that samples trim; checks every clock of it
    task automatic search(output logic [4:0] result, output logic [4:0] quadrature_result);
        integer edge_count;
        integer clock, period;
        logic expected_rst;
        decision = 0;
        @(negedge clk) trim = 1'b1;
        for (edge_count = 0; edge_count <= 660; edge_count = edge_count + 1) begin
            @(posedge clk);
            #1;
            clock = (edge_count + 8) % 16;
            period = (edge_count + 8) / 16;
            if (edge_count < 321)
                expected_rst = (clock >= 12 && clock <= 14);
            else if (period == 20 || (period == 21 && clock < 8))
                expected_rst = 1'b1;
            else
                expected_rst = (clock >= 5 && clock <= 7);
            if (edge_count < 650) begin
                if (cmp_clk !== ((clock == 7 && period >= 1 && period <= 20) || (clock == 0 && period >= 22)))
                    fail($sformatf("cmp_clk %b at clock %0d of period %0d", cmp_clk, clock, period));
                if (cmp_rst !== expected_rst)
                    fail($sformatf("cmp_rst %b at clock %0d of period %0d", cmp_rst, clock, period));
                if (done !== 1'b0)
                    fail("done early");
                if (edge_count <= 321 && qcode !== 5'b10000)
                    fail($sformatf("qcode %05b during the in-phase search", qcode));
            end else begin
                if (done !== 1'b1)
                    fail($sformatf("done low at clock %0d of period %0d", clock, period));
                if (cmp_clk !== 1'b0 || cmp_rst !== 1'b1)
                    fail("detector not parked after the search");
            end
        end
        if (decision != 40)
            fail($sformatf("%0d decisions", decision));
        result = code;
        quadrature_result = qcode;
        @(negedge clk) trim = 1'b0;
        @(posedge clk);
        #1;
        if (done !== 1'b0 || cmp_rst !== 1'b1 || code !== result || qcode !== quadrature_result)
            fail("trim low did not end the search cleanly");
        repeat (3) @(posedge clk);
    endtask

    logic [4:0] found, quadrature_found;
    integer expected, expected_quadrature, index;

    initial begin
        mode = 0;
        target = 0;
        quadrature_target = 0;
        // reduction xor rather than $isunknown, which Icarus gets wrong on a concatenation
        #100;
        if ((^{code, qcode, cmp_clk, cmp_rst, done}) === 1'bx)
            fail("unknown output in reset");
        @(negedge clk) rst_n = 1'b1;
        @(posedge clk);
        #1;
        if ((^{code, qcode, cmp_clk, cmp_rst, done}) === 1'bx || cmp_rst !== 1'b1 || done !== 1'b0)
            fail("idle outputs");

        // every null position of each phase, each code in both directions from its neighbours
        for (target = 0; target <= 32; target = target + 1) begin
            quadrature_target = 32 - target;
            search(found, quadrature_found);
            expected = (target == 0) ? 0 : target - 1;
            expected_quadrature = (quadrature_target == 0) ? 0 : quadrature_target - 1;
            if (found !== expected[4:0] || quadrature_found !== expected_quadrature[4:0])
                fail($sformatf("targets %0d %0d found %0d %0d", target, quadrature_target, found, quadrature_found));
        end

        // majority of four: 3 keeps, a 2 to 2 tie clears, 1 clears, 4 keeps, 3 keeps
        mode = 1;
        pattern = '{1, 1, 0, 1,  1, 0, 1, 0,  0, 0, 0, 1,  1, 1, 1, 1,  0, 1, 1, 1,
                    0, 1, 0, 1,  1, 1, 1, 0,  1, 0, 0, 1,  0, 1, 1, 0,  1, 1, 0, 1};
        search(found, quadrature_found);
        if (found !== 5'b10011 || quadrature_found !== 5'b01001)
            fail($sformatf("vote pattern found %05b %05b", found, quadrature_found));
        pattern = '{0, 1, 0, 1,  1, 1, 1, 0,  1, 0, 0, 1,  0, 1, 1, 0,  1, 1, 0, 1,
                    1, 1, 0, 1,  1, 0, 1, 0,  0, 0, 0, 1,  1, 1, 1, 1,  0, 1, 1, 1};
        search(found, quadrature_found);
        if (found !== 5'b01001 || quadrature_found !== 5'b10011)
            fail($sformatf("tie pattern found %05b %05b", found, quadrature_found));

        // abort in the quadrature search, then a full search
        mode = 0;
        target = 22;
        quadrature_target = 9;
        @(negedge clk) trim = 1'b1;
        repeat (450) @(posedge clk);
        @(negedge clk) trim = 1'b0;
        @(posedge clk);
        #1;
        if (done !== 1'b0 || cmp_rst !== 1'b1 || cmp_clk !== 1'b0)
            fail("abort");
        search(found, quadrature_found);
        if (found !== 5'd21 || quadrature_found !== 5'd8)
            fail($sformatf("after abort found %0d %0d", found, quadrature_found));

        // reset in the middle of the quadrature search
        @(negedge clk) trim = 1'b1;
        repeat (420) @(posedge clk);
        #5 rst_n = 1'b0;
        #1;
        if (code !== 5'd0 || qcode !== 5'd0 || cmp_rst !== 1'b1 || cmp_clk !== 1'b0 || done !== 1'b0)
            fail("asynchronous reset");

        $display("failures %0d", failures);
        $finish;
    end
endmodule
"""


def test_trim_engine(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    bench = tmp_path / "trim_engine_tb.sv"
    bench.write_text(TESTBENCH)
    binary = tmp_path / "trim_engine_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), ENGINE, str(bench)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    match = re.search(r"^failures (\d+)$", output, re.M)
    assert match, output
    assert int(match.group(1)) == 0, output
