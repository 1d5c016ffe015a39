// Calibration search testbench

`timescale 1ns / 1ps

module tb_arclo_cal;

    localparam real STEP_MV = 1.0;
    localparam int  SEARCHES = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic [5:0] code_in = 6'd0;
    logic       comp = 1'b0;
    logic [5:0] code;
    logic       done;
    logic       comp_en;

    real offset_mv = 0.0;
    int  failures = 0;

    // offsets and hand-worked results, one step of 1 mV per code
    real offsets  [SEARCHES] = '{5.2, -7.6, 0.3, -0.7, 12.9, -19.4, 31.2, 31.8, 45.0, -30.2, -31.2, -45.0};
    int  expected [SEARCHES] = '{36,   23,   31,   30,   44,    12,   62,   63,   63,    1,     0,     0};

    arclo_cal dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .load    (load),
        .code_in (code_in),
        .comp    (comp),
        .code    (code),
        .done    (done),
        .comp_en (comp_en)
    );

    // 50 MHz clock, rising edges at 10 ns + k x 20 ns
    initial begin
        #10;
        forever begin
            clk = 1'b1;
            #10;
            clk = 1'b0;
            #10;
        end
    end

    function automatic real residue_mv(input logic [5:0] value);
        return offset_mv + STEP_MV * (31.5 - real'(value));
    endfunction

    // comparator evaluating while the clock is low, held by its latch while it is high
    always @(negedge clk)
        if (comp_en === 1'b1) comp <= #1 (residue_mv(code) > 0.0);

    task automatic fail(input string what);
        failures++;
        $display("  FAIL at %0t ps: %s (code %0d, done %b, comp_en %b)", $time, what, code, done, comp_en);
    endtask

    // code after each decision from a reference search
    logic [5:0] path [7];

    task automatic trace_search;
        logic [5:0] value;
        value   = 6'b100000;
        path[0] = value;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            if (!(residue_mv(value) > 0.0)) value[bit_index] = 1'b0;
            if (bit_index > 0) value[bit_index - 1] = 1'b1;
            path[6 - bit_index] = value;
        end
    endtask

    task automatic run_search(input real offset, input int want, input real phase_ns);
        int decisions;

        offset_mv = offset;
        trace_search();
        if (path[6] !== 6'(want)) fail($sformatf("reference search gives %0d, hand value %0d", path[6], want));

        // assert reset between two edges
        @(negedge clk);
        #3 rst_n = 1'b0;
        #1;
        if (code !== 6'b100000 || done !== 1'b0 || comp_en !== 1'b0) fail("asynchronous reset");
        repeat (3) @(posedge clk);
        #1;
        if (code !== 6'b100000 || done !== 1'b0 || comp_en !== 1'b0) fail("held reset");

        // release at the given phase after a rising edge
        #(phase_ns - 1.0);
        rst_n = 1'b1;

        // check every rising edge R1 to R18
        for (int edge_index = 1; edge_index <= 18; edge_index++) begin
            @(posedge clk);
            #1;
            decisions = (edge_index < 4) ? 0 : ((edge_index - 2) / 2 > 6 ? 6 : (edge_index - 2) / 2);
            if (code !== path[decisions])
                fail($sformatf("R%0d: code %0d, expected %0d", edge_index, code, path[decisions]));
            if (comp_en !== (edge_index >= 2 && edge_index < 14))
                fail($sformatf("R%0d: comparator enable", edge_index));
            if (done !== (edge_index >= 14))
                fail($sformatf("R%0d: done flag", edge_index));
        end

        if (code !== 6'(want)) fail($sformatf("final code %0d, expected %0d", code, want));
        $display("search at %0.1f mV: code %0d, expected %0d", offset, code, want);
    endtask

    task automatic check_load(input logic [5:0] value, input logic [5:0] underneath, input string when);
        load    = 1'b1;
        code_in = value;
        #1;
        if (code !== value) fail($sformatf("LOAD high %s: code %0d, expected %0d", when, code, value));
        code_in = ~value;
        #1;
        if (code !== ~value) fail($sformatf("LOAD high %s: code %0d, expected %0d", when, code, ~value));
        load = 1'b0;
        #1;
        if (code !== underneath) fail($sformatf("LOAD low %s: code %0d, expected %0d", when, code, underneath));
    endtask

    initial begin
        // reset code under LOAD
        #2 rst_n = 1'b0;
        #5;
        check_load(6'd45, 6'b100000, "in reset");

        // searches over the trim range, released at several clock phases
        for (int index = 0; index < SEARCHES; index++)
            run_search(offsets[index], expected[index], 1.0 + 4.5 * (index % 4));

        // code override after the search, done flag held
        check_load(6'd18, 6'(expected[SEARCHES - 1]), "after the search");
        repeat (20) @(posedge clk);
        #1;
        if (done !== 1'b1 || comp_en !== 1'b0 || code !== 6'(expected[SEARCHES - 1]))
            fail("state 20 cycles after the search");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
