// Self-checking testbench of the start-up search around the model's gain table

`timescale 1ns / 1ps

module search_tb;

    `include "row_phases.svh"

    localparam int Corners = 3;
    localparam int Columns = 20;
    localparam int Codes = 64;
    localparam int ClockNs = 100;
    localparam int DoneEdges = 64;
    localparam int GiveUpEdges = 96;
    localparam int HoldRows = 2;
    localparam real StepMv = 50.0;
    localparam real ThresholdMv = 200.0;
    localparam logic [5:0] StartCode = 6'b100000;

    // model's gain table
    string corner_name [Corners];
    int    best_code [Corners];
    real   offset_sigma_mv [Corners];
    real   noise_sigma_mv [Corners];
    real   gain [Corners][Codes][2];

    task automatic load_table;
        `include "search_table.svh"
    endtask

    // design
    logic       clk = 1'b0;
    logic       rst_n;
    logic       strobe = 1'b0;
    logic       cmp;
    logic [5:0] code;
    logic       cal;
    logic       done;
    logic       rnd;

    cal_search dut (
        .clk   (clk),
        .rst_n (rst_n),
        .strobe(strobe),
        .cmp   (cmp),
        .code  (code),
        .cal   (cal),
        .done  (done),
        .rnd   (rnd)
    );

    // bench state
    string      label = "power-up";
    int         failures = 0;
    int         corner = 0;
    int         resets = 0;
    bit         searching = 1'b0;
    bit         finished = 1'b0;
    bit         late = 1'b0;
    bit         reset_flagged = 1'b0;
    bit         follow_flagged = 1'b0;
    int         edges = 0;
    int         decisions = 0;
    int         row_decisions = 0;
    logic [5:0] trial;
    logic [5:0] last_code;
    logic       last_done;
    real        column_offset_mv = 0.0;
    int         column_best;
    int         offset_seed = 11;
    int         noise_seed = 23;
    int         pixel_seed = 37;

    task automatic fail(input string what);
        failures++;
        $display("%s at %0.1f ns: %s", label, $realtime, what);
    endtask

    function automatic real row_phase;
        return $realtime - RowNs * $floor($realtime / RowNs);
    endfunction

    // CLK rises at the row start and every 100 ns after it
    always begin
        clk = 1'b1;
        #(ClockNs / 2) clk = 1'b0;
        #(ClockNs / 2);
    end

    // window and strobe, as in the row table
    logic       row_cal_high = 1'b0;
    logic [5:0] window_code;
    logic       window_rnd;
    int         window_resets;
    logic [5:0] answer_code;

    always begin
        row_cal_high = (cal === 1'b1);
        row_decisions = 0;
        #WindowOpenNs;
        window_code = code;
        window_rnd = rnd;
        window_resets = resets;
        #(StrobeRiseNs - WindowOpenNs) strobe = 1'b1;
        #(StrobeFallNs - StrobeRiseNs) strobe = 1'b0;
        #(RowNs - StrobeFallNs);
    end

    always @(negedge cal) row_cal_high = 1'b0;

    // comparator, clocked only while CAL
    always @(posedge strobe) begin
        logic answer;
        real  input_mv;
        if (cal === 1'b1) begin
            if (window_resets == resets && (code !== window_code || rnd !== window_rnd))
                fail("code or RND moved while the window was open");

            input_mv = column_offset_mv + 1e-6 * $dist_normal(noise_seed, 0, $rtoi(1e6 * noise_sigma_mv[corner]));
            if ($isunknown(window_code) || $isunknown(window_rnd))
                answer = 1'bx;
            else if (!row_cal_high)
                // the row sampled the column, not VCAL
                answer = $random(pixel_seed) & 1;
            else
                answer = gain[corner][window_code][window_rnd] * StepMv + input_mv > ThresholdMv;
            #2 cmp = answer;
            answer_code = window_code;
        end
    end

    // reference search
    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    function automatic int nearest_code(input real target);
        int best = 0;
        for (int candidate = 1; candidate < Codes; candidate++)
            if (distance(gain[corner][candidate][1], target) < distance(gain[corner][best][1], target))
                best = candidate;
        return best;
    endfunction

    task automatic check_final;
        if (int'(code) > column_best + 1 || int'(code) < column_best - 1)
            fail($sformatf("final code %0d, best code %0d for this column's offset of %0.2f mV", code, column_best,
                           column_offset_mv));
    endtask

    task automatic decision(input logic cal_high_before);
        logic [5:0] expected;
        if (!searching) begin
            fail($sformatf("code %0d or DONE %b moved with no search running", code, done));
            return;
        end
        if (strobe !== 1'b1)
            fail("decision off the strobe");
        if (!cal_high_before)
            fail("decision in a row that did not start with CAL high");
        if (++row_decisions > 1)
            fail("second decision in one row");
        // the answer must come from a window run with the code being decided
        if (answer_code !== last_code)
            fail($sformatf("decision on code %0d from a window run with code %0d", last_code, answer_code));

        expected = (cmp ? last_code & ~trial : last_code) | (trial >> 1);
        if (code !== expected || done !== trial[0])
            fail($sformatf("decision %0d from code %0d with CMP %b gave code %0d and DONE %b, not %0d and %b",
                           decisions + 1, last_code, cmp, code, done, expected, trial[0]));
        trial = trial >> 1;
        decisions++;

        if (done === 1'b1) begin
            searching = 1'b0;
            finished = 1'b1;
            check_final();
        end
    endtask

    task automatic check_reset_outputs;
        if (!reset_flagged && (code !== StartCode || cal !== 1'b1 || done !== 1'b0 || rnd !== 1'b0)) begin
            reset_flagged = 1'b1;
            fail($sformatf("during reset code %b, CAL %b, DONE %b and RND %b, not 100000, 1, 0 and 0", code, cal,
                           done, rnd));
        end
    endtask

    // checks after each clock edge
    always @(posedge clk) begin
        #0.1;
        if (rst_n === 1'b0) begin
            check_reset_outputs();
        end else if (searching) begin
            edges++;
            if (edges > DoneEdges && !late) begin
                late = 1'b1;
                fail($sformatf("no DONE within %0d rising clk edges of the release", DoneEdges));
            end
        end
    end

    always @(negedge clk) begin
        logic cal_high_before;
        cal_high_before = row_cal_high;
        #0.1;
        if (rst_n === 1'b0) begin
            check_reset_outputs();
        end else if (rst_n === 1'b1) begin
            if (code !== last_code || done !== last_done)
                decision(cal_high_before);
            if ((cal !== !done || rnd !== done) && !follow_flagged) begin
                follow_flagged = 1'b1;
                fail($sformatf("CAL %b and RND %b do not follow DONE %b", cal, rnd, done));
            end
        end
        last_code = code;
        last_done = done;
    end

    always @(code, done, cal, rnd)
        if (rst_n === 1'b1 && $realtime != ClockNs * $floor($realtime / ClockNs) + ClockNs / 2)
            fail("outputs moved between falling clk edges");

    // stimulus
    task automatic wait_phase(input int phase);
        real delay = phase - row_phase();
        if (delay <= 0)
            delay += RowNs;
        #delay;
    endtask

    task automatic assert_reset;
        rst_n = 1'b0;
        resets++;
        searching = 1'b0;
        reset_flagged = 1'b0;
        #0.1 check_reset_outputs();
    endtask

    task automatic release_reset;
        rst_n = 1'b1;
        searching = 1'b1;
        finished = 1'b0;
        late = 1'b0;
        follow_flagged = 1'b0;
        edges = 0;
        decisions = 0;
        trial = StartCode;
        last_code = code;
        last_done = done;
    endtask

    task automatic wait_for_done;
        while (!finished && edges <= GiveUpEdges)
            @(posedge clk);
        if (!finished) begin
            searching = 1'b0;
            check_final();
        end
    endtask

    // Releases at and off the row start. A release just after 100 ns waits longest for its first
    // decision, and those at 719 and 749 come just before the strobe and its falling edge.
    function automatic int release_phase(input int index);
        case (index % 12)
            0: return 0;
            1: return 1;
            2: return 60;
            3: return 100;
            4: return 101;
            5: return 350;
            6: return 699;
            7: return 719;
            8: return 749;
            9: return 750;
            10: return 751;
            default: return 799;
        endcase
    endfunction

    function automatic int reset_phase(input int index);
        case (index % 8)
            0: return 200;
            1: return 760;
            2: return 30;
            3: return 500;
            4: return 749;
            5: return 10;
            6: return 750;
            default: return 720;
        endcase
    endfunction

    // resets during the search: assertion phase and length in ns
    task automatic search_reset(input int index);
        int phase, length;
        case (index % 6)
            0: begin phase = 745; length = 3; end
            1: begin phase = 760; length = 50; end
            2: begin phase = 30; length = 60; end
            3: begin phase = 400; length = RowNs + 700; end
            4: begin phase = 650; length = 40; end
            default: begin phase = 700; length = 19; end
        endcase
        wait_phase(phase);
        assert_reset();
        #(length - 0.1);
        release_reset();
    endtask

    task automatic run_column(input int column);
        int sigma_nv = $rtoi(1e6 * offset_sigma_mv[corner]);

        label = $sformatf("%s column %0d", corner_name[corner], column);
        column_offset_mv = 1e-6 * $dist_normal(offset_seed, 0, sigma_nv);
        column_best = best_code[corner] + nearest_code(ThresholdMv / StepMv - column_offset_mv / StepMv)
                      - nearest_code(ThresholdMv / StepMv);
        if (column_best < 0)
            column_best = 0;
        if (column_best > Codes - 1)
            column_best = Codes - 1;

        // A reset from normal rows lasts two whole rows before its release.
        if (corner > 0 || column > 0) begin
            wait_phase(reset_phase(column + corner));
            assert_reset();
        end
        wait_phase(0);
        #(HoldRows * RowNs - 0.1);
        wait_phase(release_phase(column + 3 * corner));
        release_reset();

        if (column % 4 == 1) begin
            while (decisions < 1 + (column / 4) % 5 && edges <= GiveUpEdges)
                @(negedge clk);
            search_reset(column / 4 + corner);
        end
        wait_for_done();

        // the code holds until the next reset
        #(2 * RowNs);
    endtask

    int lowest;
    int highest;
    int best_lowest;
    int best_highest;

    initial begin
        rst_n = 1'b0;
        cmp = 1'bx;
        load_table();

        for (corner = 0; corner < Corners; corner++) begin
            lowest = Codes;
            highest = -1;
            best_lowest = Codes;
            best_highest = -1;
            for (int column = 0; column < Columns; column++) begin
                run_column(column);
                if (!$isunknown(code)) begin
                    lowest = int'(code) < lowest ? int'(code) : lowest;
                    highest = int'(code) > highest ? int'(code) : highest;
                end
                best_lowest = column_best < best_lowest ? column_best : best_lowest;
                best_highest = column_best > best_highest ? column_best : best_highest;
            end
            $display("%s: final codes %0d to %0d over %0d columns, best codes %0d to %0d with each column's offset",
                     corner_name[corner], lowest, highest, Columns, best_lowest, best_highest);
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
