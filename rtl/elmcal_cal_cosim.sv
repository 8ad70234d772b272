// Co-simulation wrapper of the calibration logic, with one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module elmcal_cal_cosim (
    input  logic [6:0]  in,    // clk rst_n dec fclk en hyst[1] hyst[0]
    output logic [12:0] out    // trim[5:0] cal done slow hyst_groups[2:0] dac_hold
);

    logic [5:0] trim;
    logic       cal;
    logic       done;
    logic       slow;
    logic [2:0] hyst_groups;
    logic       dac_hold;

    elmcal_cal calibration (
        .clk        (in[6]),
        .rst_n      (in[5]),
        .dec        (in[4]),
        .fclk       (in[3]),
        .en         (in[2]),
        .hyst       (in[1:0]),
        .trim       (trim),
        .cal        (cal),
        .done       (done),
        .slow       (slow),
        .hyst_groups(hyst_groups),
        .dac_hold   (dac_hold)
    );

    assign out = {trim, cal, done, slow, hyst_groups, dac_hold};

endmodule
