// Co-simulation wrapper of the calibration logic, with one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module elmcal_cal_cosim (
    input  logic [2:0] in,    // clk rst_n dec
    output logic [7:0] out    // trim[5:0] cal done
);

    logic [5:0] trim;
    logic       cal;
    logic       done;

    elmcal_cal calibration (
        .clk  (in[2]),
        .rst_n(in[1]),
        .dec  (in[0]),
        .trim (trim),
        .cal  (cal),
        .done (done)
    );

    assign out = {trim, cal, done};

endmodule
