// Calibration search reset test

`timescale 1ns / 1ps

module tb_reset;

    logic       clk;
    logic       rst_n;
    logic       load;
    logic [5:0] code_in;
    logic       comp;
    logic [5:0] code;
    logic       done;
    logic       comp_en;

    int unknown_outputs = 0;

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

    task automatic count_unknown(input string when);
        logic [7:0] outputs;
        int         count;
        outputs = {code, done, comp_en};
        count   = 0;
        for (int index = 0; index < 8; index++)
            if ($isunknown(outputs[index])) count++;
        unknown_outputs += count;
        $display("%s: outputs %b, %0d unknown", when, outputs, count);
    endtask

    task automatic cycles(input int count);
        repeat (count) begin
            #10 clk = 1'b1;
            #10 clk = 1'b0;
        end
    endtask

    initial begin
        // assert reset with the clock stopped and the data inputs unknown
        clk  = 1'b0;
        load = 1'b0;
        #5 rst_n = 1'b0;
        #1 count_unknown("reset, clock stopped, data unknown");

        // drive the inputs while reset is held
        code_in = 6'b010110;
        comp    = 1'b1;
        #1 count_unknown("reset, inputs driven");
        cycles(4);
        count_unknown("reset, clock running");
        comp = 1'b0;
        cycles(2);
        count_unknown("reset, comparator input toggled");
        load = 1'b1;
        #1 count_unknown("reset, LOAD high");
        load = 1'b0;
        #1 count_unknown("reset, LOAD low");

        // release and run past the end of the search
        rst_n = 1'b1;
        cycles(3);
        count_unknown("released, R3");
        cycles(15);
        count_unknown("released, R18");

        // assert reset again in the middle of the clock's high phase
        #10 clk = 1'b1;
        #4 rst_n = 1'b0;
        #1 count_unknown("reset asserted again");
        #5 clk = 1'b0;
        cycles(2);
        count_unknown("reset held again");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
