// Calibration search for d_cosim

module arclo_cal_cosim (
    input  [9:0] din,
    output [7:0] dout
);

    arclo_cal search (
        .clk     (din[9]),
        .rst_n   (din[8]),
        .load    (din[7]),
        .code_in (din[6:1]),
        .comp    (din[0]),
        .code    (dout[7:2]),
        .done    (dout[1]),
        .comp_en (dout[0])
    );

endmodule
