// Offset calibration of the elmcal comparator by successive approximation with majority votes.
module elmcal_cal (
    input  logic       clk,      // falling strobe edge (STROBEB)
    input  logic       rst_n,    // asynchronous, active low
    input  logic       dec,      // latch decision, held by the SR latch
    input  logic       fclk,     // filter clock, asynchronous to the strobe
    output logic [5:0] trim,
    output logic       cal,
    output logic       done,
    output logic       slow      // filter range for a slow FCLK
);

    localparam int unsigned SettleStrobes = 2;
    localparam int unsigned Votes = 7;
    localparam int unsigned SlowPeriod = 24;   // strobes in an FCLK period from which the range is slow
    localparam int unsigned FastPeriod = 16;   // strobes in an FCLK period up to which the range is fast

    typedef enum logic [1:0] {
        Idle,
        Settle,
        Search,
        Finished
    } state_t;

    // RESET SYNCHRONISER
    logic [1:0] rst_pipe;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_pipe <= 2'b00;
        else        rst_pipe <= {rst_pipe[0], 1'b1};
    end

    assign rst_sync_n = rst_pipe[1];

    // FILTER RANGE
    // The strobes between two rising edges of the synchronised FCLK pick the filter's range: 10 at
    // 1 MHz, 40 at 250 kHz. Between the two thresholds the range holds, so a period that is not a
    // whole number of strobes cannot make it toggle. Reset gives the slow range, which filters the
    // most, until a fast FCLK has been measured. The count runs on after DONE, so the range
    // follows a change of FCLK.
    logic [2:0] fclk_pipe;   // two synchroniser flops, then the level one strobe earlier
    logic [5:0] period;      // strobes since the last rising edge, less one, saturating

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            fclk_pipe <= '0;
            period    <= '1;
            slow      <= 1'b1;
        end else begin
            fclk_pipe <= {fclk_pipe[1:0], fclk};
            if (fclk_pipe[1] && !fclk_pipe[2]) begin
                if (period >= SlowPeriod - 1) slow <= 1'b1;
                else if (period <= FastPeriod - 1) slow <= 1'b0;
                period <= '0;
            end else if (period != '1) begin
                period <= period + 1'b1;
            end
        end
    end

    // DECISION AS A VOTE
    // An unknown decision counts as a low vote, so the counter never goes unknown. In silicon
    // the sampling flop settles to one level within the clock period in the same way.
    logic vote;

    assign vote = (dec === 1'b1);

    // SEARCH
    state_t     state;
    logic [2:0] bit_index;   // bit under trial
    logic [3:0] strobe;      // strobes spent on the bit, the first one discarded
    logic [2:0] ones;        // high votes so far

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state     <= Idle;
            trim      <= 6'b100000;
            cal       <= 1'b0;
            done      <= 1'b0;
            bit_index <= 3'd5;
            strobe    <= '0;
            ones      <= '0;
        end else begin
            case (state)
                Idle: begin
                    cal    <= 1'b1;
                    strobe <= '0;
                    state  <= Settle;
                end

                Settle: begin
                    if (strobe == SettleStrobes - 1) begin
                        strobe <= '0;
                        state  <= Search;
                    end else begin
                        strobe <= strobe + 1'b1;
                    end
                end

                Search: begin
                    if (strobe != 0) ones <= ones + vote;

                    if (strobe == Votes) begin
                        // keep the bit on a high majority, then try the next one
                        trim[bit_index] <= (ones + vote) > (Votes / 2);
                        strobe <= '0;
                        ones   <= '0;
                        if (bit_index == 0) begin
                            state <= Finished;
                        end else begin
                            trim[bit_index - 1] <= 1'b1;
                            bit_index <= bit_index - 1'b1;
                        end
                    end else begin
                        strobe <= strobe + 1'b1;
                    end
                end

                Finished: begin
                    cal   <= 1'b0;
                    done  <= 1'b1;
                end

                default: state <= Idle;
            endcase
        end
    end

endmodule
