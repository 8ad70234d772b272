// Self-checking testbench of the calibration logic against a file of decision cases.
`timescale 1ns / 1ps

module elmcal_cal_tb;

    localparam int LastDoneEdge = 63;   // 64 strobes from the release at most
    localparam int HoldEdges = 20;
    localparam int MessagesPerCase = 10;
    localparam int MinResetNs = 230;
    localparam logic [11:0] ResetOutputs = {6'b100000, 1'b0, 1'b0, 1'b1, 3'b000};
    localparam int StoppedNs = 4000;   // a period counts this long while FCLK is stopped

    // DEVICE
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dec = 1'b0;
    logic       fclk = 1'b0;
    logic       en = 1'b1;
    logic [1:0] hyst = 2'b00;
    logic [1:0] case_hyst = 2'b00;   // taken up by hyst at the case's next reset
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

    // FILTER CLOCK
    // The period in ns is read at the start of each period, and 0 holds FCLK low. Periods are
    // multiples of 50 ns, so no edge meets a clk edge.
    int fclk_period = 1000;
    int fclk_rises = 0;

    initial begin
        #87;
        forever begin
            if (fclk_period == 0) begin
                fclk = 1'b0;
                #100;
            end else begin
                fclk = 1'b1;
                #(fclk_period / 2);
                fclk = 1'b0;
                #(fclk_period - fclk_period / 2);
            end
        end
    end

    always @(posedge fclk) fclk_rises++;

    // CASES
    string       case_names[$];
    logic [63:0] case_decisions[$];
    logic [63:0] case_flips[$];
    int          case_unknown_edges[$];
    int          case_reset_edges[$];
    string       case_reset_phases[$];
    int          case_codes[$];
    int          case_done_edges[$];

    string       range_names[$];
    int          range_periods_ns[$];
    int          range_periods[$];
    bit          range_resets[$];
    bit          range_expected[$];

    string       power_names[$];
    logic [63:0] power_decisions[$];
    logic [1:0]  power_hysts[$];
    bit          power_kept[$];      // power-down keeps the code and DONE, rather than going idle
    int          power_codes[$];
    int          power_cal_edges[$];
    int          power_done_edges[$];
    int          power_groups_edges[$];
    string       power_events[$];

    string       fields[$];
    int          wake_strobes = -1;  // the wake count that the case file assumes
    int          charge_strobes = -1;  // the count before a search, likewise

    // CURRENT CASE
    string       name;
    logic [63:0] decisions;
    logic [63:0] flips;
    int          unknown_edge;
    int          reset_edge;
    string       reset_phase;
    int          expected_code;
    int          expected_done_edge;

    int          edge_index = -1;    // rising edges since the last release of rst_n
    event        edge_seen;
    bit          active = 1'b0;      // a case has applied its first reset
    bit          final_run = 1'b0;   // after the last release of the case
    bit          armed = 1'b0;       // rst_n has fallen once
    bit          holding = 1'b0;     // rst_n low, outputs settled
    bit          finished = 1'b0;
    int          done_edge;
    logic [7:0]  held_outputs;
    bit          range_active = 1'b0;
    int          slow_changes;

    // CURRENT POWER CASE
    bit          power_active = 1'b0;
    int          power_edge;         // rising edges since the case began, the first one 0
    bit          kept;
    int          cal_edge;           // edges after which CAL, DONE and the enables first read high
    int          expected_groups_edge;
    int          last_event_edge;    // the last event falls within the strobe after this edge
    bit          settled;            // every event applied
    bit          down_window;        // EN low since its last fall, with no event since
    int          en_fall_edge;
    int          en_rise_edge;
    int          since_en_rise;      // rising edges since EN last rose
    int          observed_done_edge;

    int          failed_cases = 0;
    bit          case_failed;
    int          messages;

    task automatic report_failure(input string text);
        if (!case_failed) failed_cases++;
        case_failed = 1'b1;
        if (messages < MessagesPerCase && rst_n !== 1'b1)
            $display("FAIL %s: %s (rst_n low, %0t)", name, text, $realtime);
        else if (messages < MessagesPerCase && power_active)
            $display("FAIL %s: %s (case edge %0d, %0t)", name, text, power_edge, $realtime);
        else if (messages < MessagesPerCase)
            $display("FAIL %s: %s (edge %0d, %0t)", name, text, edge_index, $realtime);
        else if (messages == MessagesPerCase)
            $display("FAIL %s: further failures of this case are not printed", name);
        messages++;
    endtask

    // Icarus 13 gives $isunknown() of a concatenation as 1 even when every bit is known, so the
    // reduction XOR is used instead.
    function automatic bit unknown(input logic [11:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    function automatic logic [2:0] groups_of(input logic [1:0] setting);
        case (setting)
            2'd0: return 3'b000;
            2'd1: return 3'b001;
            2'd2: return 3'b011;
            default: return 3'b111;
        endcase
    endfunction

    // FILE PARSING
    // Blanks are given by their codes because Icarus reads "\r" in a literal as a plain r.
    function automatic bit is_blank(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic void split(input string text);
        int start;

        fields.delete();
        start = -1;
        for (int i = 0; i <= text.len(); i++) begin
            if (i == text.len() || is_blank(text[i])) begin
                if (start >= 0) fields.push_back(text.substr(start, i - 1));
                start = -1;
            end else if (start < 0) begin
                start = i;
            end
        end
    endfunction

    function automatic bit is_hex64(input string text);
        if (text.len() != 16) return 1'b0;
        for (int i = 0; i < text.len(); i++) begin
            if (!((text[i] >= "0" && text[i] <= "9") || (text[i] >= "a" && text[i] <= "f")
                  || (text[i] >= "A" && text[i] <= "F"))) return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic logic [63:0] hex64(input string text);
        logic [63:0] value;
        logic [7:0]  digit;

        value = '0;
        for (int i = 0; i < text.len(); i++) begin
            digit = text[i];
            if (digit >= "a") digit = digit - "a" + 10;
            else if (digit >= "A") digit = digit - "A" + 10;
            else digit = digit - "0";
            value = {value[59:0], digit[3:0]};
        end
        return value;
    endfunction

    function automatic bit is_integer(input string text);
        int first;

        first = (text.len() > 0 && text[0] == "-") ? 1 : 0;
        if (text.len() == first || text.len() - first > 9) return 1'b0;
        for (int i = first; i < text.len(); i++) begin
            if (text[i] < "0" || text[i] > "9") return 1'b0;
        end
        return 1'b1;
    endfunction

    // Icarus's atoi() gives 0 for a negative number, so the digits are summed here.
    function automatic int integer_value(input string text);
        int value;
        int first;

        first = (text[0] == "-") ? 1 : 0;
        value = 0;
        for (int i = first; i < text.len(); i++) value = 10 * value + (text[i] - "0");
        return first ? -value : value;
    endfunction

    task automatic read_cases(input string path);
        int    file;
        int    line_number;
        string line;
        string first;
        string problem;
        int    unknown_value;
        int    reset_value;
        int    code_value;
        int    done_value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open the case file %s", path);

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            split(line);
            if (fields.size() == 0) continue;
            first = fields[0];
            if (first[0] == "#") continue;

            if (first == "range") begin
                read_range(path, line_number);
                continue;
            end
            if (first == "power") begin
                read_power(path, line_number);
                continue;
            end
            if (first == "charge") begin
                if (fields.size() != 2 || !is_integer(fields[1]) || integer_value(fields[1]) < 1)
                    $fatal(1, "%s line %0d: charge takes one count of 1 or more", path, line_number);
                charge_strobes = integer_value(fields[1]);
                continue;
            end
            if (first == "wake") begin
                if (fields.size() != 2 || !is_integer(fields[1]) || integer_value(fields[1]) < 1)
                    $fatal(1, "%s line %0d: wake takes one count of 1 or more", path, line_number);
                wake_strobes = integer_value(fields[1]);
                continue;
            end

            problem = "";
            if (fields.size() != 8) begin
                problem = $sformatf("%0d fields instead of 8", fields.size());
            end else if (!is_hex64(fields[1]) || !is_hex64(fields[2])) begin
                problem = "decisions and flips must be 16 hex digits each";
            end else if (!is_integer(fields[3]) || !is_integer(fields[4])
                         || !is_integer(fields[6]) || !is_integer(fields[7])) begin
                problem = "an edge or code field is not a decimal integer";
            end else begin
                unknown_value = integer_value(fields[3]);
                reset_value = integer_value(fields[4]);
                code_value = integer_value(fields[6]);
                done_value = integer_value(fields[7]);
                if (unknown_value < -1)
                    problem = "unknown_edge below -1";
                else if (fields[5] != "none" && fields[5] != "search" && fields[5] != "strobe")
                    problem = $sformatf("reset_phase '%s' is not none, search or strobe", fields[5]);
                else if ((fields[5] == "none") != (reset_value == -1) || reset_value < -1)
                    problem = "reset_edge must be -1 exactly when reset_phase is none";
                else if (code_value < 0 || code_value > 63)
                    problem = "expected_code outside 0 to 63";
                else if (done_value < 0)
                    problem = "expected_done_edge is negative";
            end
            foreach (case_names[i]) begin
                if (problem == "" && case_names[i] == fields[0])
                    problem = $sformatf("case name %s used twice", fields[0]);
            end
            if (problem != "") $fatal(1, "%s line %0d: %s", path, line_number, problem);

            case_names.push_back(fields[0]);
            case_decisions.push_back(hex64(fields[1]));
            case_flips.push_back(hex64(fields[2]));
            case_unknown_edges.push_back(unknown_value);
            case_reset_edges.push_back(reset_value);
            case_reset_phases.push_back(fields[5]);
            case_codes.push_back(code_value);
            case_done_edges.push_back(done_value);
        end
        $fclose(file);

        if (case_names.size() == 0) $fatal(1, "no cases in %s", path);
        if (range_names.size() == 0) $fatal(1, "no range cases in %s", path);
        if (power_names.size() == 0) $fatal(1, "no power cases in %s", path);
        if (wake_strobes < 0) $fatal(1, "no wake count in %s", path);
        if (charge_strobes < 0) $fatal(1, "no charge count in %s", path);
    endtask

    // EVENTS
    // An event reads SIGNAL LEVEL @ EDGE + NS, as en0@23+25: en low 25 ns after case edge 23.
    // Edge -1 is the one the case begins on. Offsets of 0, 50 and 100 ns would meet a clock edge.
    string event_signals[$];
    bit    event_levels[$];
    int    event_edges[$];
    int    event_offsets[$];

    function automatic string parse_events(input string text);
        string items[$];
        int    start;
        int    at;
        int    plus;
        string item;
        string edge_text;
        string offset_text;

        event_signals.delete();
        event_levels.delete();
        event_edges.delete();
        event_offsets.delete();

        start = 0;
        for (int i = 0; i <= text.len(); i++) begin
            if (i == text.len() || text[i] == ",") begin
                items.push_back(text.substr(start, i - 1));
                start = i + 1;
            end
        end

        foreach (items[n]) begin
            item = items[n];
            at = -1;
            plus = -1;
            for (int i = 0; i < item.len(); i++) begin
                if (item[i] == "@" && at < 0) at = i;
                if (item[i] == "+" && at >= 0 && plus < 0) plus = i;
            end
            if (at < 2 || plus < at + 2 || plus == item.len() - 1)
                return $sformatf("event '%s' is not SIGNAL LEVEL @ EDGE + NS", item);
            if (item.substr(0, at - 2) != "en" && item.substr(0, at - 2) != "rst")
                return $sformatf("event '%s' names neither en nor rst", item);
            if (item[at - 1] != "0" && item[at - 1] != "1")
                return $sformatf("event '%s' has a level other than 0 or 1", item);
            edge_text = item.substr(at + 1, plus - 1);
            offset_text = item.substr(plus + 1, item.len() - 1);
            if (!is_integer(edge_text) || !is_integer(offset_text))
                return $sformatf("event '%s' has an edge or offset that is not an integer", item);
            event_signals.push_back(item.substr(0, at - 2));
            event_levels.push_back(item[at - 1] == "1");
            event_edges.push_back(integer_value(edge_text));
            event_offsets.push_back(integer_value(offset_text));
        end

        foreach (event_edges[n]) begin
            if (event_edges[n] < -1) return "an event edge is below -1";
            if (event_offsets[n] < 1 || event_offsets[n] > 99 || event_offsets[n] == 50)
                return "an event offset is outside 1 to 99 ns or is 50 ns";
            if (n > 0 && (event_edges[n] < event_edges[n - 1]
                          || (event_edges[n] == event_edges[n - 1] && event_offsets[n] < event_offsets[n - 1])))
                return "events are not in time order";
        end
        foreach (event_signals[n]) begin
            if (event_signals[n] == "rst")
                return (event_levels[n] == 1'b0 && event_edges[n] == -1)
                       ? "" : "the first rst event must be a fall at edge -1";
        end
        return "the case has no rst event";
    endfunction

    // power name decisions hyst down code cal_edge done_edge groups_edge events
    task automatic read_power(input string path, input int line_number);
        string problem;

        problem = "";
        if (fields.size() != 10) begin
            problem = $sformatf("power case with %0d fields instead of 10", fields.size());
        end else if (!is_hex64(fields[2])) begin
            problem = "decisions must be 16 hex digits";
        end else if (fields[3] != "0" && fields[3] != "1" && fields[3] != "2" && fields[3] != "3") begin
            problem = "hyst must be 0 to 3";
        end else if (fields[4] != "idle" && fields[4] != "kept") begin
            problem = "down must be idle or kept";
        end else if (!is_integer(fields[5]) || !is_integer(fields[6]) || !is_integer(fields[7])
                     || !is_integer(fields[8])) begin
            problem = "a code or edge field is not a decimal integer";
        end else if (integer_value(fields[5]) < 0 || integer_value(fields[5]) > 63) begin
            problem = "expected_code outside 0 to 63";
        end else if ((integer_value(fields[6]) < 0) != (integer_value(fields[7]) < 0)) begin
            problem = "cal_edge and done_edge must both be -1 or both be given";
        end else if (integer_value(fields[8]) < 0) begin
            problem = "groups_edge is negative";
        end else begin
            problem = parse_events(fields[9]);
        end
        foreach (power_names[i]) begin
            if (problem == "" && power_names[i] == fields[1])
                problem = $sformatf("power case name %s used twice", fields[1]);
        end
        if (problem != "") $fatal(1, "%s line %0d: %s", path, line_number, problem);

        power_names.push_back(fields[1]);
        power_decisions.push_back(hex64(fields[2]));
        power_hysts.push_back(2'(integer_value(fields[3])));
        power_kept.push_back(fields[4] == "kept");
        power_codes.push_back(integer_value(fields[5]));
        power_cal_edges.push_back(integer_value(fields[6]));
        power_done_edges.push_back(integer_value(fields[7]));
        power_groups_edges.push_back(integer_value(fields[8]));
        power_events.push_back(fields[9]);
    endtask

    // range name fclk_period_ns fclk_periods reset expected_slow
    task automatic read_range(input string path, input int line_number);
        string problem;
        int    period;
        int    periods;

        problem = "";
        if (fields.size() != 6) begin
            problem = $sformatf("range case with %0d fields instead of 6", fields.size());
        end else if (!is_integer(fields[2]) || !is_integer(fields[3])) begin
            problem = "fclk_period_ns and fclk_periods must be decimal integers";
        end else if (fields[4] != "0" && fields[4] != "1") begin
            problem = "reset must be 0 or 1";
        end else if (fields[5] != "0" && fields[5] != "1") begin
            problem = "expected_slow must be 0 or 1";
        end else begin
            period = integer_value(fields[2]);
            periods = integer_value(fields[3]);
            if (period < 0 || period > 6000 || period % 50 != 0)
                problem = "fclk_period_ns is not a multiple of 50 from 0 to 6000";
            else if (periods < 1) problem = "fclk_periods below 1";
        end
        foreach (range_names[i]) begin
            if (problem == "" && range_names[i] == fields[1])
                problem = $sformatf("range case name %s used twice", fields[1]);
        end
        if (problem != "") $fatal(1, "%s line %0d: %s", path, line_number, problem);

        range_names.push_back(fields[1]);
        range_periods_ns.push_back(period);
        range_periods.push_back(periods);
        range_resets.push_back(fields[4] == "1");
        range_expected.push_back(fields[5] == "1");
    endtask

    // EDGE COUNT
    always @(posedge clk) begin
        edge_index++;
        power_edge++;
        since_en_rise++;
        -> edge_seen;
    end

    // RESET
    // The release waits for the point 30 ns after the next rising edge, so the reset is held
    // somewhat longer than MinResetNs.
    task automatic pulse_reset(input int offset_ns);
        #(offset_ns);
        final_run = 1'b0;
        rst_n = 1'b0;

        #1;
        if ({trim, cal, done, slow, hyst_groups} !== ResetOutputs)
            report_failure($sformatf("1 ns after rst_n fell: trim %b cal %b done %b slow %b groups %b, expected 100000 0 0 1 000",
                                     trim, cal, done, slow, hyst_groups));
        hyst = case_hyst;
        armed = 1'b1;
        holding = 1'b1;

        #(MinResetNs - 1);
        @(posedge clk);
        #30;
        holding = 1'b0;
        rst_n = 1'b1;
        edge_index = -1;
    endtask

    always @(trim or cal or done or slow or hyst_groups) begin
        if (armed && unknown({trim, cal, done, slow, hyst_groups}))
            report_failure($sformatf("output unknown: trim %b cal %b done %b slow %b groups %b",
                                     trim, cal, done, slow, hyst_groups));
        if (holding && {trim, cal, done, slow, hyst_groups} !== ResetOutputs)
            report_failure($sformatf("output moved while rst_n was low: trim %b cal %b done %b slow %b groups %b",
                                     trim, cal, done, slow, hyst_groups));
    end

    // HYSTERESIS ENABLES
    // They may only ever show the setting, and only while DONE and EN are high.
    always @(hyst_groups) begin
        if (armed && hyst_groups !== 3'b000 && hyst_groups !== groups_of(hyst))
            report_failure($sformatf("enables %b for setting %0d", hyst_groups, hyst));
        if (armed && hyst_groups !== 3'b000 && (done !== 1'b1 || en !== 1'b1))
            report_failure($sformatf("enables %b with done %b and en %b", hyst_groups, done, en));
    end

    always @(slow) if (range_active) slow_changes++;

    // CHECKS AFTER EACH EDGE
    task automatic check_edge(input int index);
        if (done_edge < 0) begin
            if (done === 1'b1) begin
                done_edge = index;
                held_outputs = {trim, cal, done};
                if (index != expected_done_edge)
                    report_failure($sformatf("done first high after edge %0d, expected %0d",
                                             index, expected_done_edge));
                if (trim !== expected_code[5:0])
                    report_failure($sformatf("code %0d at done, expected %0d", trim, expected_code));
                if (cal !== 1'b0) report_failure("cal still high when done rose");
                if (hyst_groups !== groups_of(hyst))
                    report_failure($sformatf("enables %b when done rose, expected %b", hyst_groups,
                                             groups_of(hyst)));
            end else begin
                if (hyst_groups !== 3'b000) report_failure($sformatf("enables %b before done", hyst_groups));
                if (index >= 2 && cal !== 1'b1) report_failure("cal low before done");
                if (index < 2 && cal !== 1'b0) report_failure("cal high before edge 2");
                if (index >= LastDoneEdge) begin
                    report_failure($sformatf("done not high after edge %0d", LastDoneEdge));
                    finished = 1'b1;
                end
            end
        end else begin
            if ({trim, cal, done} !== held_outputs)
                report_failure($sformatf("outputs moved after done: trim %b cal %b done %b",
                                         trim, cal, done));
            if (hyst_groups !== groups_of(hyst))
                report_failure($sformatf("enables %b after done, expected %b", hyst_groups, groups_of(hyst)));
            if (index >= done_edge + HoldEdges) finished = 1'b1;
        end
    endtask

    // DECISIONS
    // The latch decides while STROBE is high, so DEC follows the code present at the falling
    // clock edge and is sampled on the next rising one. While EN is low the latch holds OUT low.
    // From EN's rise until the charge count has run, the DAC's gate line may still be charging and
    // every decision is inverted, so a logic that votes too early ends on a wrong code.
    always @(negedge clk) begin
        int   next_edge;
        logic level;

        if (armed && en === 1'b0 && dac_hold !== 1'b1)
            report_failure($sformatf("DAC gate line not held while EN is low"));
        if (armed && hyst_groups !== 3'b000 && dac_hold !== 1'b0)
            report_failure($sformatf("hysteresis enabled with the DAC's gate line held"));
        if (armed && unknown({trim, cal, done, slow, hyst_groups}))
            report_failure($sformatf("output unknown: trim %b cal %b done %b slow %b groups %b",
                                     trim, cal, done, slow, hyst_groups));
        if (final_run && rst_n === 1'b1 && edge_index >= 0 && !finished) check_edge(edge_index);
        if (power_active && !finished) check_power(power_edge);

        next_edge = edge_index + 1;
        if (!active) begin
            dec <= 1'b0;
        end else if (power_active) begin
            level = decisions[trim];
            if (since_en_rise + 1 <= charge_strobes + 1) level = ~level;
            dec <= en === 1'b1 ? level : 1'b0;
        end else if (final_run && next_edge == unknown_edge) begin
            dec <= 1'bx;
        end else begin
            level = decisions[trim];
            if (final_run && next_edge < 64 && flips[next_edge]) level = ~level;
            dec <= level;
        end
    end

    // POWER CASE CHECKS
    // Sampled half a strobe after each rising edge. In a power-down that follows a fall of EN
    // the outputs either sit at the reset code or keep the calibrated one. After the last event
    // CAL, DONE and the enables must rise exactly on the case's edges.
    task automatic check_power(input int index);
        bit         expected_cal;
        bit         expected_done;
        logic [2:0] expected_groups;

        // While the part is asleep CAL holds the preamp gates on VREF, except within a reset,
        // which keeps CAL low for the pre-trim reading.
        if (en === 1'b0 && index > en_fall_edge) begin
            if (dut.rst_sync_n === 1'b1 && cal !== 1'b1) report_failure("cal low with EN low");
            if (hyst_groups !== 3'b000) report_failure($sformatf("enables %b with EN low", hyst_groups));
        end
        if (down_window && rst_n === 1'b1 && index > en_fall_edge) begin
            if (kept && {trim, cal, done} !== {expected_code[5:0], 1'b1, 1'b1})
                report_failure($sformatf("power-down after done: trim %b cal %b done %b, expected %b 1 1",
                                         trim, cal, done, expected_code[5:0]));
            if (!kept && {trim, cal, done} !== {6'b100000, 1'b1, 1'b0})
                report_failure($sformatf("power-down during the search: trim %b cal %b done %b, expected 100000 1 0",
                                         trim, cal, done));
        end

        if (!settled || index <= last_event_edge) return;

        // After EN's rise CAL stays high until the part is awake, and on through the search
        // when one follows.
        if (cal_edge >= 0) begin
            expected_cal = index >= cal_edge && index < expected_done_edge;
            expected_done = index >= expected_done_edge;
            if (index < cal_edge && trim !== 6'b100000)
                report_failure($sformatf("trim %b before the search, expected 100000", trim));
        end else begin
            expected_cal = index < expected_groups_edge;
            expected_done = 1'b1;
        end
        expected_groups = index >= expected_groups_edge ? groups_of(hyst) : 3'b000;

        if (done === 1'b1 && observed_done_edge < 0) observed_done_edge = index;
        if (cal !== expected_cal) report_failure($sformatf("cal %b, expected %b", cal, expected_cal));
        if (done !== expected_done) report_failure($sformatf("done %b, expected %b", done, expected_done));
        if (expected_done && trim !== expected_code[5:0])
            report_failure($sformatf("code %0d with done high, expected %0d", trim, expected_code));
        if (hyst_groups !== expected_groups)
            report_failure($sformatf("enables %b, expected %b", hyst_groups, expected_groups));

        if (index >= expected_done_edge + HoldEdges && index >= expected_groups_edge + HoldEdges)
            finished = 1'b1;
    endtask

    // The enables must drop as EN falls, before any strobe edge.
    always @(negedge en) begin
        #1;
        if (power_active && hyst_groups !== 3'b000)
            report_failure($sformatf("enables %b 1 ns after EN fell", hyst_groups));
    end

    // CASE RUN
    task automatic run_case(input int index);
        name = case_names[index];
        decisions = case_decisions[index];
        flips = case_flips[index];
        unknown_edge = case_unknown_edges[index];
        reset_edge = case_reset_edges[index];
        reset_phase = case_reset_phases[index];
        expected_code = case_codes[index];
        expected_done_edge = case_done_edges[index];
        case_failed = 1'b0;
        messages = 0;
        done_edge = -1;
        finished = 1'b0;

        @(edge_seen);
        active = 1'b1;
        pulse_reset(25);

        if (reset_phase != "none") begin
            while (edge_index < reset_edge) @(edge_seen);
            pulse_reset(reset_phase == "search" ? 25 : 75);
        end

        final_run = 1'b1;
        wait (finished);
        final_run = 1'b0;
    endtask

    // RANGE CASE
    // Each case starts from where the last one left FCLK. The first period after a change may be
    // of mixed length, so the range is judged after the last period and the synchroniser, and it
    // may change once in the case, not counting the change that a reset makes. A reset starts
    // three quarters into an FCLK period, so the first edge after its release comes early.
    int last_rise;   // static, because Icarus cannot wait on an automatic variable

    task automatic run_range(input int index);
        name = range_names[index];
        case_failed = 1'b0;
        messages = 0;

        @(posedge clk);
        #25;
        range_active = 1'b0;
        if (range_resets[index]) begin
            @(posedge fclk);
            #(fclk_period * 3 / 4);
            pulse_reset(0);
        end
        slow_changes = 0;
        range_active = 1'b1;
        fclk_period = range_periods_ns[index];

        last_rise = fclk_rises + range_periods[index];
        if (range_periods_ns[index] == 0) #(range_periods[index] * StoppedNs);
        else wait (fclk_rises >= last_rise);
        repeat (4) @(posedge clk);
        #1;

        if (slow !== range_expected[index])
            report_failure($sformatf("slow %b at the end, expected %b", slow, range_expected[index]));
        if (slow_changes > 1)
            report_failure($sformatf("slow changed %0d times", slow_changes));
        range_active = 1'b0;
    endtask

    // POWER CASE
    // The case begins on a rising edge (case edge -1) and applies its events in order. An EN
    // fall opens a power-down window that the next event closes, and RST_N's own checks hold
    // while it is low.
    int   event_cursor_edge;
    int   event_cursor_ns;

    task automatic wait_event(input int edge_number, input int offset);
        if (edge_number > event_cursor_edge) begin
            while (power_edge < edge_number) @(edge_seen);
            #(offset);
        end else begin
            #(offset - event_cursor_ns);
        end
        event_cursor_edge = edge_number;
        event_cursor_ns = offset;
    endtask

    task automatic apply_event(input int index);
        down_window = 1'b0;
        if (event_signals[index] == "en" && !event_levels[index]) begin
            en = 1'b0;
            dec <= 1'b0;
            en_fall_edge = power_edge;
            down_window = 1'b1;
        end else if (event_signals[index] == "en") begin
            en = 1'b1;
            en_rise_edge = power_edge;
            since_en_rise = -1;
        end else if (!event_levels[index]) begin
            rst_n = 1'b0;
            armed = 1'b1;
            fork
                begin
                    #1;
                    if ({trim, cal, done, slow, hyst_groups} !== ResetOutputs)
                        report_failure($sformatf("1 ns after rst_n fell: trim %b cal %b done %b slow %b groups %b",
                                                 trim, cal, done, slow, hyst_groups));
                    holding = rst_n === 1'b0;
                    hyst = case_hyst;
                end
            join_none
        end else begin
            holding = 1'b0;
            rst_n = 1'b1;
        end
    endtask

    task automatic run_power(input int index);
        string problem;

        name = power_names[index];
        decisions = power_decisions[index];
        case_hyst = power_hysts[index];
        kept = power_kept[index];
        expected_code = power_codes[index];
        cal_edge = power_cal_edges[index];
        expected_done_edge = power_done_edges[index];
        expected_groups_edge = power_groups_edges[index];
        problem = parse_events(power_events[index]);
        case_failed = 1'b0;
        messages = 0;
        finished = 1'b0;
        settled = 1'b0;
        down_window = 1'b0;
        en_fall_edge = 1 << 30;
        en_rise_edge = -1;
        observed_done_edge = -1;

        @(edge_seen);
        power_edge = -1;
        since_en_rise = 1 << 20;
        event_cursor_edge = -1;
        event_cursor_ns = 0;
        active = 1'b1;
        power_active = 1'b1;

        foreach (event_signals[i]) begin
            wait_event(event_edges[i], event_offsets[i]);
            apply_event(i);
        end
        last_event_edge = event_edges[event_edges.size() - 1];
        settled = 1'b1;

        wait (finished);
        if (cal_edge >= 0)
            $display("%s: done after case edge %0d, %0d strobes from EN's rise, code %0d", name,
                     observed_done_edge, observed_done_edge - en_rise_edge, trim);
        power_active = 1'b0;
        en = 1'b1;
        holding = 1'b0;
        rst_n = 1'b1;

        // The count runs on through the next case's reset, so the part charges before it.
        repeat (charge_strobes + 4) @(posedge clk);
    endtask

    initial begin
        string path;

        $timeformat(-9, 0, " ns", 0);
        if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE given");
        read_cases(path);
        if (wake_strobes != dut.WakeStrobes)
            $fatal(1, "the cases assume a wake count of %0d strobes and the logic has %0d: run make cases",
                   wake_strobes, dut.WakeStrobes);
        if (charge_strobes != dut.ChargeStrobes)
            $fatal(1, "the cases assume a charge count of %0d strobes and the logic has %0d: run make cases",
                   charge_strobes, dut.ChargeStrobes);

        // The ordinary cases take the hysteresis settings in turn. A setting is static, so it
        // changes only while rst_n is low.
        foreach (case_names[i]) begin
            case_hyst = 2'(i % 4);
            run_case(i);
        end
        foreach (power_names[i]) run_power(i);
        foreach (range_names[i]) run_range(i);

        $display("cases = %0d", case_names.size() + power_names.size() + range_names.size());
        $display("failures = %0d", failed_cases);
        $finish;
    end

endmodule
