// Offset calibration search

module arclo_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] code_in,
    input  logic       comp,
    output logic [5:0] code,
    output logic       done,
    output logic       comp_en
);

    logic [1:0] release_sync;
    logic       search_rst_n;
    logic       decide;
    logic [5:0] trial;
    logic [5:0] sar;

    // synchronise reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign search_rst_n = release_sync[1];

    // alternate settle and decide cycles
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) decide <= 1'b0;
        else               decide <= !decide && !done;
    end

    // resolve one bit per decision
    // The comparator output is sampled here on the rising edge, so the SR latch behind the
    // comparator must hold its result through the high phase of the clock.
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            trial <= 6'b100000;
            sar   <= 6'b100000;
            done  <= 1'b0;
        end else if (decide) begin
            trial <= trial >> 1;
            sar   <= (comp ? sar : sar & ~trial) | (trial >> 1);
            done  <= trial[0];
        end
    end

    // enable the comparator while searching
    // It is taken from the first synchroniser stage, so it rises at the same edge that releases
    // the search domain, and it falls with the last decision.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) comp_en <= 1'b0;
        else        comp_en <= release_sync[0] && !done && !(decide && trial[0]);
    end

    // select the loaded code
    assign code = load ? code_in : sar;

endmodule
