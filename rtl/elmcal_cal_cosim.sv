// Co-simulation wrapper of the calibration logic, with one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module elmcal_cal_cosim (
    input  logic [3:0] in,    // clk rst_n dec fclk
    output logic [8:0] out    // trim[5:0] cal done slow
);

    logic [5:0] trim;
    logic       cal;
    logic       done;
    logic       slow;

    elmcal_cal calibration (
        .clk  (in[3]),
        .rst_n(in[2]),
        .dec  (in[1]),
        .fclk (in[0]),
        .trim (trim),
        .cal  (cal),
        .done (done),
        .slow (slow)
    );

    assign out = {trim, cal, done, slow};

endmodule
