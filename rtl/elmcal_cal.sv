// Offset calibration of the elmcal comparator by successive approximation with majority votes.
module elmcal_cal #(
    parameter int unsigned WakeStrobes = 8,     // strobes after the synchronised EN rise until the DAC and hysteresis return, at least 1
    parameter int unsigned ChargeStrobes = 200  // strobes after it until a search may start, more than WakeStrobes
) (
    input  logic       clk,           // falling strobe edge (STROBEB)
    input  logic       rst_n,         // asynchronous, active low
    input  logic       dec,           // latch decision, held by the SR latch
    input  logic       fclk,          // filter clock, asynchronous to the strobe
    input  logic       en,            // asynchronous, low for power-down
    input  logic [1:0] hyst,          // static hysteresis setting
    output logic [5:0] trim,
    output logic       cal,
    output logic       done,
    output logic       slow,          // filter range for a slow FCLK
    output logic [2:0] hyst_groups,   // hysteresis group enables to the DAC
    output logic       dac_hold       // opens the DAC's gate-line switch
);

    localparam int unsigned SettleStrobes = 2;
    localparam int unsigned Votes = 7;
    localparam int unsigned SlowPeriod = 24;   // strobes in an FCLK period from which the range is slow
    localparam int unsigned FastPeriod = 16;   // strobes in an FCLK period up to which the range is fast
    localparam int unsigned WakeBits = $clog2(ChargeStrobes + 1);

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

    // WAKE COUNT
    // EN low clears the synchroniser and the count at once, so the part is asleep even with the
    // strobe stopped. From the synchronised rise of EN the count runs, in reset or not, to
    // WakeStrobes, when the DAC and the hysteresis return, and on to ChargeStrobes, which a search
    // waits for: a power-down that is long or began at power-up leaves the DAC's gate line
    // discharged, and the bias's microamp takes up to 20 us to charge it at ss_cold. After
    // power-up the count may hold any value, and one at or beyond the charge count reads as
    // charged, so a reset with EN high from power-up, held as long as the datasheet asks, is
    // awake at its release and the search starts at once.
    logic [1:0]          en_pipe;
    logic                en_sync;
    logic [WakeBits-1:0] wake_count;
    logic                awake;
    logic                charged;
    logic                search_ready;   // charged, one strobe later, as the search starts

    always_ff @(posedge clk or negedge en) begin
        if (!en) en_pipe <= 2'b00;
        else     en_pipe <= {en_pipe[0], 1'b1};
    end

    assign en_sync = en_pipe[1];

    always_ff @(posedge clk or negedge en_sync) begin
        if (!en_sync) begin
            wake_count   <= '0;
            awake        <= 1'b0;
            search_ready <= 1'b0;
        end else if (wake_count < WakeBits'(ChargeStrobes)) begin
            if (wake_count == WakeBits'(WakeStrobes - 1)) awake <= 1'b1;
            wake_count   <= wake_count + 1'b1;
            search_ready <= 1'b0;
        end else begin
            wake_count   <= WakeBits'(ChargeStrobes);
            awake        <= 1'b1;
            search_ready <= 1'b1;
        end
    end

    assign charged = wake_count == WakeBits'(ChargeStrobes);

    // The gate line also charges through a reset with EN high, so that it is ready at the
    // release. The term in rst_sync_n acts without a strobe, from power-up on. The output is
    // active high and inverted at the DAC, so a logic whose registers have not settled leaves
    // the switch closed and the DAC biased.
    assign dac_hold = !(en && (awake || !rst_sync_n));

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
    logic       cal_search;  // CAL as the search sets it
    state_t     state;
    logic [2:0] bit_index;   // bit under trial
    logic [3:0] strobe;      // strobes spent on the bit, the first one discarded
    logic [2:0] ones;        // high votes so far

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state      <= Idle;
            trim       <= 6'b100000;
            cal_search <= 1'b0;
            done       <= 1'b0;
            bit_index  <= 3'd5;
            strobe     <= '0;
            ones       <= '0;
        end else if (!awake && state != Finished) begin
            // asleep or waking: back to Idle with the reset code, and no vote counted
            state      <= Idle;
            trim       <= 6'b100000;
            cal_search <= 1'b0;
        end else begin
            case (state)
                Idle: begin
                    if (charged) begin
                        cal_search <= 1'b1;
                        bit_index  <= 3'd5;
                        strobe     <= '0;
                        ones       <= '0;
                        state      <= Settle;
                    end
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
                    cal_search <= 1'b0;
                    done       <= 1'b1;
                end

                default: state <= Idle;
            endcase
        end
    end

    // PREAMP INPUT WHILE ASLEEP
    // CAL also puts both preamp gates on VREF from EN's fall until the part is awake, and until a
    // search starts when no trim is held. When the tail restarts, its source node rises by about
    // 0.6 V and would couple some 20 mV through the pair's gates into C2, which the filter then
    // takes tens of microseconds to lose. The gates are back on the filter only once the tail has
    // settled.
    // Within a reset CAL stays low, for the pre-trim reading.
    assign cal = cal_search || (rst_sync_n && (!awake || (!done && !search_ready)));

    // HYSTERESIS GROUPS
    // Setting 1 enables group A, 2 adds B, 3 adds C. Nothing before DONE, so neither the
    // pre-trim reading nor the search sees the hysteresis. Both terms are register outputs and
    // hyst is static, so the enables do not glitch, and EN low drops them without a strobe.
    assign hyst_groups = (done && awake) ? {hyst == 2'd3, hyst[1], hyst != 2'd0} : 3'b000;

endmodule
