// Stand-alone bench of the band-select logic on a behavioural VCO

`timescale 1ns / 1fs

module tb_bandsel;

    parameter CODES = "design/bandsel/codes_tt.txt";
    parameter integer SETTLE = 6;
    parameter integer WINDOW = 8;
    parameter integer DUT_WINDOW = WINDOW;
    parameter real REF_NS = 4.0;
    parameter real VCO_SCALE = 1.0;

    localparam real WINDOW_NS = REF_NS * WINDOW;
    localparam integer TRIAL_CYCLES = SETTLE + WINDOW + 3;
    localparam integer TIMEOUT_CYCLES = 6 * TRIAL_CYCLES;

    reg        clk = 1'b0;
    reg        rst = 1'b1;
    reg        start = 1'b0;
    reg        vco = 1'b0;
    reg        vco_running = 1'b0;
    reg  [8:0] target = 9'd0;
    wire [3:0] code;
    wire       done;
    wire       above;
    wire       below;
    wire [8:0] count;

    real    freq [0:15];
    integer failures = 0;
    integer cases = 0;
    integer trials = 0;

    bandsel #(.SETTLE(SETTLE), .WINDOW(DUT_WINDOW)) dut (
        .clk(clk), .rst(rst), .start(start), .vco(vco), .target(target),
        .code(code), .done(done), .above(above), .below(below), .count(count)
    );

    always #(REF_NS / 2.0) clk = ~clk;

    // behavioural VCO, one half period at a time
    initial begin
        wait (vco_running);
        forever begin
            if (vco_running)
                #(0.5 / (freq[code] * VCO_SCALE)) vco = ~vco;
            else
                @(vco_running);
        end
    end

    // the table of the bank
    task read_codes;
        integer fd, got, index, line_number;
        reg [8*200:1] line;
        reg [8*200:1] rest;
        reg [15:0] found;
        real value;
        begin
            found = 16'd0;
            fd = $fopen(CODES, "r");
            if (fd == 0)
                $fatal(1, "FAIL: cannot open %0s", CODES);
            line_number = 0;
            while (!$feof(fd)) begin
                line = 0;
                got = $fgets(line, fd);
                line_number = line_number + 1;
                if (got > 0 && line_number > 1 && line != "\n") begin
                    got = $sscanf(line, "f_code%2d_ghz = %g%s", index, value, rest);
                    if (got != 2 || index < 0 || index > 15 || found[index] || !(value > 1.0 && value < 20.0))
                        $fatal(1, "FAIL: %0s line %0d is not f_codeNN_ghz = GHz: %0s", CODES, line_number, line);
                    found[index] = 1'b1;
                    freq[index] = value;
                end
            end
            $fclose(fd);
            if (found != 16'hffff)
                $fatal(1, "FAIL: %0s lacks some of the 16 codes, holding %b", CODES, found);
            for (index = 0; index < 15; index = index + 1)
                if (!(freq[index] > freq[index + 1]))
                    $fatal(1, "FAIL: %0s does not fall from code %0d to %0d", CODES, index, index + 1);
        end
    endtask

    // hand calculation
    function integer counts_low(input integer c);
        counts_low = $rtoi($floor(freq[c] * WINDOW_NS));
    endfunction

    function integer counts_high(input integer c);
        counts_high = $rtoi($ceil(freq[c] * WINDOW_NS));
    endfunction

    function integer target_count(input real ghz);
        target_count = $rtoi($floor(ghz * WINDOW_NS + 0.5));
    endfunction

    // One search worked out in the bench, as the logic makes it, with trial k counting the
    // ceiling of f times the window where bit k of choice is set and its floor where it is
    // clear. The outcome is
    // code * 4 + above * 2 + below.
    function integer search_by_hand(input integer m, input integer choice);
        integer c, b, trial, measured, kept_count, cleared_count, outcome;
        reg high, finished;
        begin
            c = 8;
            b = 3;
            trial = 0;
            finished = 1'b0;
            kept_count = 0;
            cleared_count = 0;
            outcome = 0;
            while (!finished) begin
                measured = (choice >> trial) & 1 ? counts_high(c) : counts_low(c);
                high = measured > m;
                if (high)
                    kept_count = measured;
                else
                    cleared_count = measured;

                if (b < 0) begin
                    outcome = high ? (kept_count + cleared_count > 2 * m ? 4 : 0) : 2;
                    finished = 1'b1;
                end else begin
                    if (!high)
                        c = c & ~(1 << b);
                    if (b > 0) begin
                        c = c | (1 << (b - 1));
                        b = b - 1;
                    end else if (c == 0) begin
                        b = -1;
                    end else if (c == 15) begin
                        outcome = 15 * 4 + 1;
                        finished = 1'b1;
                    end else begin
                        outcome = (kept_count + cleared_count > 2 * m ? c + 1 : c) * 4;
                        finished = 1'b1;
                    end
                end
                trial = trial + 1;
            end
            search_by_hand = outcome;
        end
    endfunction

    // Every outcome of the search over all choices of floor and ceiling, as a mask. A count is
    // either, depending on the VCO's phase when the window opens.
    function [63:0] expected_outcomes(input integer m);
        integer choice;
        reg [63:0] mask;
        begin
            mask = 64'd0;
            for (choice = 0; choice < 32; choice = choice + 1)
                mask[search_by_hand(m, choice)] = 1'b1;
            expected_outcomes = mask;
        end
    endfunction

    function real distance(input real a, input real b);
        distance = a > b ? a - b : b - a;
    endfunction

    function integer nearest_code(input real ghz);
        integer c, best;
        begin
            best = 0;
            for (c = 1; c < 16; c = c + 1)
                if (distance(freq[c], ghz) < distance(freq[best], ghz))
                    best = c;
            nearest_code = best;
        end
    endfunction

    function string listed(input [63:0] outcomes);
        integer c;
        string text;
        begin
            text = "";
            for (c = 0; c < 16; c = c + 1)
                if (outcomes[4 * c +: 4] != 4'd0)
                    text = {text, text == "" ? "" : " or ", $sformatf("%0d", c)};
            listed = text;
        end
    endfunction

    // every trial's count against f times the window
    always @(negedge clk)
        if (!rst && dut.state == dut.DRAINING && dut.counted && vco_running) begin
            trials = trials + 1;
            if (dut.vco_count < counts_low(dut.code) || dut.vco_count > counts_high(dut.code) || !dut.seen) begin
                $display("FAIL: code %0d counted %0d, by hand %.3f GHz x %.1f ns = %.2f", dut.code,
                         dut.vco_count, freq[dut.code], WINDOW_NS, freq[dut.code] * WINDOW_NS);
                failures = failures + 1;
            end
        end

    task run_search(input integer m);
        integer cycles;
        begin
            target = m[8:0];
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            cycles = 0;
            while (!done && cycles < TIMEOUT_CYCLES) begin
                @(negedge clk);
                cycles = cycles + 1;
            end
        end
    endtask

    task check(input string name, input real ghz, input integer wanted_flag);
        integer m;
        reg [63:0] allowed;
        reg ok;
        begin
            cases = cases + 1;
            m = target_count(ghz);
            allowed = expected_outcomes(m);
            run_search(m);
            ok = done && allowed[4 * code + 2 * above + below] && (wanted_flag != 1 || above) && (wanted_flag != 2 || below);
            if (!ok)
                failures = failures + 1;
            $display("%0s %-20s %.4f GHz  target %3d  expected %-8s nearest %2d  found %2d  above %0d  below %0d%0s",
                     ok ? "PASS" : "FAIL", name, ghz, m, listed(allowed), nearest_code(ghz), code, above, below,
                     done ? "" : "  never done");
        end
    endtask

    integer c;

    initial begin
        read_codes;
        $display("window %.1f ns (%0d reference cycles), settle %.1f ns, one count %.2f MHz",
                 WINDOW_NS, WINDOW, REF_NS * SETTLE, 1e3 / WINDOW_NS);
        repeat (3) @(negedge clk);
        vco_running = 1'b1;
        rst = 1'b0;

        // between neighbouring codes
        for (c = 0; c < 15; c = c + 1)
            check($sformatf("between %0d and %0d", c, c + 1), (freq[c] + freq[c + 1]) / 2.0, 0);

        // on each code
        for (c = 0; c < 16; c = c + 1)
            check($sformatf("on %0d", c), freq[c], 0);

        // the targets of the band_search row
        check("row 4.9 GHz", 4.9, 0);
        check("row 5.2 GHz", 5.2, 0);
        check("row 5.5 GHz", 5.5, 0);

        // outside the band
        check("above the band", freq[0] + 0.2, 1);
        check("below the band", freq[15] - 0.2, 2);

        // reset in the second trial's window, then a search to another target
        cases = cases + 1;
        target = target_count(freq[3]);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (TRIAL_CYCLES + SETTLE + 3) @(negedge clk);
        if (!dut.window) begin
            $display("FAIL reset in mid-search  the window was not open when reset came");
            failures = failures + 1;
        end
        rst = 1'b1;
        @(negedge clk) rst = 1'b0;
        if (code !== 4'd0 || done || above || below || dut.window) begin
            $display("FAIL reset in mid-search  left code %0d done %0d window %0d", code, done, dut.window);
            failures = failures + 1;
        end else begin
            $display("PASS reset in mid-search  code 0, done low, window closed");
        end
        check("after the reset", (freq[11] + freq[12]) / 2.0, 0);

        // no VCO clock: every count reads as zero, so the search ends at 0 with above set
        cases = cases + 1;
        vco_running = 1'b0;
        run_search(target_count(freq[8]));
        if (done && code == 4'd0 && above && !below) begin
            $display("PASS no VCO clock          code 0, above set");
        end else begin
            $display("FAIL no VCO clock          found %0d above %0d below %0d done %0d", code, above, below, done);
            failures = failures + 1;
        end

        $display("%0d cases and %0d counted trials checked, %0d checks failed", cases, trials, failures);
        if (failures != 0)
            $fatal(1, "FAIL: %0d of the checks failed", failures);
        $display("PASS");
        $finish;
    end

endmodule
