// Power-up test of the calibration logic: no output may be unknown once reset has been asserted.
`timescale 1ns / 1ps

module elmcal_cal_reset_tb;

    localparam int LastDoneEdge = 63;
    localparam int HoldEdges = 20;
    localparam int MinResetNs = 230;
    localparam int MessageLimit = 10;
    localparam logic [15:0] Seed = 16'hace1;

    // DEVICE
    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       dec = 1'bx;
    logic       fclk = 1'bx;
    logic       en = 1'bx;
    logic [1:0] hyst = 2'bxx;
    logic [5:0] trim;
    logic       cal;
    logic       done;
    logic       slow;
    logic [2:0] hyst_groups;
    logic       dac_hold;

    elmcal_cal dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .dec        (dec),
        .fclk       (fclk),
        .en         (en),
        .hyst       (hyst),
        .trim       (trim),
        .cal        (cal),
        .done       (done),
        .slow       (slow),
        .hyst_groups(hyst_groups),
        .dac_hold   (dac_hold)
    );

    always #50 clk = ~clk;

    // FCLK at 250 kHz, unknown until reset is released
    bit fclk_running = 1'b0;

    always begin
        #2000;
        fclk = fclk_running ? (fclk === 1'b1 ? 1'b0 : 1'b1) : 1'bx;
    end

    // UNKNOWN OUTPUTS
    // The reduction XOR stands in for $isunknown(), which Icarus 13 gets wrong on a concatenation.
    bit armed = 1'b0;
    int unknowns = 0;

    task automatic sample(input string where);
        if (armed && (^{trim, cal, done, slow, hyst_groups}) === 1'bx) begin
            unknowns++;
            if (unknowns <= MessageLimit)
                $display("unknown output %s at %0t: trim %b cal %b done %b slow %b groups %b", where,
                         $realtime, trim, cal, done, slow, hyst_groups);
        end
    endtask

    always @(clk) begin
        #1;
        sample(clk ? "after the rising edge" : "after the falling edge");
    end

    always @(trim or cal or done or slow or hyst_groups) sample("on an output change");

    // DECISIONS
    // A 16-bit Fibonacci LFSR gives the pattern. One decision in eight is left unknown, as from a
    // latch that has not resolved, and must stay out of the outputs.
    logic [15:0] lfsr = Seed;
    bit          deciding = 1'b0;

    always @(negedge clk) begin
        if (deciding) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            dec <= (lfsr[2:0] == 3'b000) ? 1'bx : lfsr[15];
        end
    end

    // SEQUENCE
    int edge_index;

    task automatic wait_done(input string after, input int last_edge);
        edge_index = -1;
        while (done !== 1'b1 && edge_index < last_edge) begin
            @(posedge clk);
            edge_index++;
            #1;
        end
        if (done !== 1'b1) begin
            $display("unknowns = %0d", unknowns);
            $fatal(1, "done not high after edge %0d from %s", last_edge, after);
        end
        $display("done high after edge %0d from %s, trim %b, groups %b", edge_index, after, trim,
                 hyst_groups);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // everything unknown for three periods with the clock running
        repeat (3) @(posedge clk);
        #75;
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        sample("1 ns after rst_n fell");

        // EN settles high during the reset, and the setting only at the release
        #20;
        en = 1'b1;
        #(MinResetNs - 21);
        @(posedge clk);
        #30;
        rst_n = 1'b1;
        hyst = 2'd3;
        deciding = 1'b1;
        fclk_running = 1'b1;
        sample("at the release");

        wait_done("the release", LastDoneEdge);
        repeat (HoldEdges) @(posedge clk);
        #60;
        $display("slow %b with FCLK at 40 strobes a period", slow);

        // power-down after DONE, then a reset with EN low that outlasts the release
        en = 1'b0;
        #1;
        sample("1 ns after en fell");
        repeat (10) @(posedge clk);
        #25;
        rst_n = 1'b0;
        #(MinResetNs);
        @(posedge clk);
        #30;
        rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #40;
        en = 1'b1;
        wait_done("the rise of EN", LastDoneEdge + dut.ChargeStrobes);
        repeat (HoldEdges) @(posedge clk);

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
